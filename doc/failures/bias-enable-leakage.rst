Bias leaked with EN low
=======================

With EN low the bias drew 4.7 nA at tt and 16.6 nA at fast.

Cause: the degenerated NMOS (w=16u) leaked about 0.25 nA/um at zero gate drive, through the
PB clamp into the resistor string. Gate tunnelling and subthreshold current in the devices that
hold VDD while EN is low added the rest.

Fix: a PMOS between PB and the degenerated NMOS opens while EN is low, and the devices that
hold VDD are smaller and stacked. The startup testbench gives 0.39 nA at tt and 5.5 nA at fast.
