Whole-circuit runs stopped at the supply node
=============================================

The first frame runs stopped with "Timestep too small ... trouble with node sup2", the node
between the bench's 10 ohm and 1 nH supply feed.

Cause: the macro's VDD net had no capacitance to VSS, so the 1 nH feed met only device
capacitances and rang at tens of GHz whenever the logic switched.

Fix: the supply grid of the macro carries an estimated wire load of 200 fF (cparasitic) in the
top cell, as every net that crosses blocks does. reltol is 1e-4 in every run.
