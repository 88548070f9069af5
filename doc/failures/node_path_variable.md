# Node paths read as variable names in the operating-point bench

The first oppoint run failed with "k.tail: no such variable" and gave no
figure.

Cause: in ngspice's control language `x$k.tail` is read as the variable
k.tail, not as $k followed by .tail. The bench also used vdd, which is a
parameter of the deck and not a vector of the control language.

Fix: node paths are written `x{$k}.tail`, and the supply as v(vdd).
