Whole-circuit runs stopped at the supply node
=============================================

The first frame runs stopped with "Timestep too small ... trouble with node sup2", the node
between the bench's 10 ohm and 1 nH supply feed.

Cause: the macro's VDD net had no capacitance to VSS, so the 1 nH feed met only device
capacitances and rang at tens of GHz whenever the logic switched.

Fix: the supply grid of the macro carries an estimated wire load of 200 fF (cparasitic) in the
top cell, as every net that crosses blocks does. That alone did not stop the failures, so the
bench's feed also has the loss of the 1 nH above a few GHz (30 ohm across it) and a 300 fF pad
capacitance. Neither changes the 20 MHz ripple at VDD. Every run uses reltol 1e-4 and rshunt
1e12.
