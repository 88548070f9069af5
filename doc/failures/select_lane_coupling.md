# A select crossing the next cell coupled 1.7 fF into its tail

When the selects were moved to leave each cell southward, sel_k ran down
at x = 39.55 um, past the pair block of the cell beside it. The extraction
(`signoff extract signoff/alcent_array.toml alcent_array`) gave 1.73 fF from
sel_k to the tail track of cell k+1, while sel to in stayed at 0.037 fF.

Cause: the select's metal3 run met the open end of the neighbouring cell's
tail track, with no supply track between them over that height.

Fix: each cell's vdd metal3 track at x = 0.6 um runs the full cell height,
between the select and the next cell's tracks.

Result: sel_k to the next tail fell to 0.003 fF, and DRC, LVS and
array_centroid pass in `signoff run signoff/alcent_array.toml` on this
revision.
