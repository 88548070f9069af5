# The macro's first abstracts failed the LEF check

Two slips in the LEF of the macro were caught by the lef check of
`signoff/alcent_core.toml`:

1. With `lef write -pinonly`, two metal1 pieces of the divider, at
   (17, -4.38) and (263, -4.38), were under neither a PIN nor an OBS
   statement. Both lie under the metal1 resistor marker (68/13), so Magic
   took them as resistor bodies and not as metal when it wrote the
   obstructions. `lef write -hide` covers each layer with one obstruction
   around the pins, and the check passes.
2. In the abstract of alcent, a wire lay outside the macro's SIZE at
   (-31, -26.1). The metal3 tracks that end in a pin on the south edge were
   drawn as wires with square ends, which stand half a width past the
   edge. In alcent_core those ends were pins, but in alcent the fb, inn,
   outa and drive tracks are inner wires. Every track and stub that reaches
   the south edge now ends on it exactly.
