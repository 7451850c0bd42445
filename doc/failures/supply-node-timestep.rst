Whole-circuit runs stopped at the supply node
=============================================

Whole-circuit runs stopped with "Timestep too small ... trouble with node sup2", the node
between the bench's 10 ohm and 1 nH supply feed. The time of failure moved with every change
to the deck or its options. It came at the typical corner with a 600 mV carrier, and at the
fast corner with 220 mV, and in one run just after EN rose.

Cause: the 1 nH feed rang at GHz with the macro's grid capacitance whenever the logic or the
bias drew a sharp edge of current, and ngspice could not follow the ringing. The search went
through reltol 1e-3 and 1e-4, rshunt, gmin, KLU, a 1 pF grid load, the well of the signal
diode, a behavioural measuring source and the Schmitt triggers' nodes, none of which held
for a whole frame. With the inductor shorted, or damped by 3 ohm, the same run passed.

Fix: the bench's feed has the loss of the 1 nH above a few hundred MHz (3 ohm across it) and a
300 fF pad capacitance. At the 20 MHz ripple the 1 nH is 0.13 ohm against the 10 ohm source,
so neither changes the ripple that reaches VDD. The macro's supply grid carries an estimated
wire load of 200 fF (cparasitic) in the top cell, as every net that crosses blocks does.
