# The clamp block's pins stopped short of the channel

The first build of the macro (`make layout`, then `signoff run
signoff/alcent_core.toml --only drc,lvs`) was DRC-clean, but LVS found the
clamp line in two pieces: the seven gates of the array on one net, and the
clamp block's follower and mirror on another. The clamp block's vpd pin
lacked one source as well.

Cause: the clamp block brings vpd and clamp out as metal3 stubs on its
north edge. The macro script carried each stub up into the lane under the
aggregator and laid the metal2 wire to the channel track, but put a via
only at the track end, so each stub and its wire crossed without a contact.

Fix: a via2 where each metal3 stub meets its lane wire. LVS matched on the
next build, and the rule of the script is now that every change of layer
has its own via at both ends.
