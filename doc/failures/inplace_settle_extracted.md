# In-place brightening settles late on the extracted macro

With the output stage run from its schematics, the slower of the two
tenfold brightenings in place (inputs 1 and 4) settled within 1 mV in
146 us at tt_27C_1v80 (steps bench, clean-clone run of commit 3a1a4d6),
under the project's 150 us. On the first extraction of the whole macro the
brightening of input 1 took 167.0 us (`signoff sim signoff/alcent.toml
steps --corner tt_27C_1v80`), and inplace_settle_time failed.

## Waveform

Vout of that step (steps_nodes.txt of the run, input 1 from 100 pA to
1 nA at 25 ms) stays flat for about 40 us while the op-amp raises the
follower gate, rises 1.7 mV the wrong way at 60 us, and then falls 16 mV to
its final value with a time constant of about 27 us. outa rises from 0.600
to 0.742 V between 30 and 140 us. The same step on the macro without its
metal5 shield is 3 to 4 us ahead from 60 us on.

## Cause

Line A (outa) carries 229 fF of wiring on the macro against about 164 fF
before: 134 fF of the array's buses and risers, 58 fF of the channel and
the aggregator's own tracks, and 37 fF to the metal5 shield, which also adds
37 to 38 fF on outb and fb and 15 fF on every follower gate. The runs below
locate the loss on outa: 37 fF added to outa of the unshielded macro costs
12 us, the same capacitance on vout costs nothing.

## Attempts

Each is the steps bench at tt_27C_1v80, run with `signoff sim
signoff/alcent.toml steps --corner tt_27C_1v80` on a copy of the project
with the one change named, the layout script and the schematic changed
together where both hold the part.

| Change | inplace_settle_time | steps_excursion |
|---|---|---|
| none (the macro as drawn) | 167.0 us | 6.24 mV |
| diagnostic: no metal5 shield | 152.2 us | 5.69 mV |
| diagnostic: no shield, 37 fF more on outa | 164.1 us | 6.21 mV |
| diagnostic: no shield, 37 fF more on vout | 152.1 us | 5.69 mV |
| 1. C1 from 12 to 7 um, for the wiring that outb gained | 157.2 us | 6.81 mV |
| 2. C1 at 9.5 um | 161.4 us | 6.55 mV |
| 3. C2 from 27 to 26.4 um, for 65 fF from lift to outb | 175.9 us | 6.53 mV |
| 4. C1 at 7 um and C2 at 26.4 um | 166.3 us | 7.12 mV |
| 5. shield overlap on the MIMs 1.0 um instead of 1.5 um | 166.6 us | 6.20 mV |
| 6. array vdd bus 0.6 um wide, 1.4 um from outa (outa 223 fF) | 165.1 us | 6.15 mV |
| 7. C1 at 4 um (its shield opening then breaks met5.2) | 154.1 us | 7.05 mV |
| 8. C1 at 4 um and the narrow vdd bus | 152.1 us | 6.96 mV |
| 9. C1 at 7 um and the narrow vdd bus | 155.3 us | 6.72 mV |

Three more runs grew C2 to 27.6, 28.2 and 29 um, which needs C1 moved
east. The aggregator script places C1's contacts for its present place, so
those layouts failed DRC (via3.2) and LVS, and their figures are not used.

## Outcome

No change reached 150 us, and each that came near it raised the wrong-way
move of the same bench. The shield is kept, because the circuit runs at
10 pA and light on the output stage could add currents of that order. The
macro stays as drawn, and inplace_settle_time is listed in
`signoff/pending` with 167.0 us. The 40 us in which the follower gate
rises before Vout moves is what the two-way gate assist is meant to
shorten.
