# Loop probe left idle by an unexpanded device name

The first input_loop run measured no phase margin. Every ac run divided by
zero in -v(in1)/v(sense1), because both probe sources still had zero ac
magnitude.

Cause: `alter @vinj$k[acmag] = 1` does not expand $k inside the @name[param]
form, so the probe was never switched on.

Fix: the loop benches use `alter vinj$k acmag = 1`, which expands the name.
The input_loop bench now prints a phase margin for each of the fourteen
cases at every corner.
