# Array bench sweep too slow at fine steps

The first array bench swept fb from 0.30 to 0.50 V in 0.5 mV steps for each
spot and took 3.4 minutes at tt on the schematic, against 10 s planned for
each corner.

Cause: every point of the dc sweep fell back to dynamic gmin stepping with
gmin = 1e-15 S and abstol = 1e-15 A. Raising itl2 to 500 did not avoid it
and made each point slower.

Fix: each sweep spans only the lit tap +-20 mV in 5 mV steps, nine points
instead of 401. The interpolated zero moves by about 1 uV against 0.5 mV
steps, and a run on the extracted array takes 15 to 21 s.
