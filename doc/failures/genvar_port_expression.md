# Every model position read the same spot

The first model bench gave the same Vout, 407.47 mV, at all seven
positions, and printed the position number as z.

Cause: in Icarus 13 a genvar used directly in a port expression of an
instance inside the generate loop (`.in1(k == 1 ? BRIGHT : DARK)`) and in
`$display` reads as unknown, so every input got the dark current.

Fix: `model/alcent_tb.sv` copies the genvar into a localparam of the
generate block and uses that. The seven positions then differ by 13.7 to
13.9 mV, as the transistors do.
