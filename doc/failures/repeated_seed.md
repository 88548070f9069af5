# A second seed option was ignored in block mismatch runs

Block mismatch runs made outside sign-off included a model header that
already set `.option seed=1`, and added `.option seed=N` for each sample.
All twenty samples gave the same draw.

Cause: ngspice keeps the first seed option it reads and warns about the
others.

Fix: block mismatch runs use a header without a seed, and set the seed
once. In the sign-off runs the samples do differ
(the centroid bench shows an error sigma of 0.48 mV over 20 samples).
