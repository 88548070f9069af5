# The output loop lost its margin with a 10 nA spot

With C_int cut to about 1.2 pF, output_loop with a 10 nA spot on input 4
read 29 to 37 degrees at the three corners, against 70 or more with one
input at 1 nA.

Cause: the output loop's transconductance follows the total light, so a
tenfold spot moves its crossing tenfold, to about 25 kHz, while the
buffer's pole stays where its 64 nA tail put it.

Fix: the buffer tail is six pbias units (48 nA) and a copy of the
aggregator's gate-driver load, whose current follows line A. With a
10 nA spot the tail carries about 150 nA and the margin is 49.7 degrees
at worst; with one input at 1 nA the tail is about 58 nA and the supply
fell to 89.7 nA. One passives crossing (slow transistors, low passives)
still reads 44.9 degrees and is listed in `signoff/pending`.
