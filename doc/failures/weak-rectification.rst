Detector rectified too little
=============================

With half units of w=2u l=2u at 400 nA, and then w=4u l=1u, the threshold testbench gave
146 mV at tt and no answer at all at the fast corner, against about 115 mV expected from the
Bessel relation.

Cause: the Bessel relation holds only while the signal diode stays exponential up to the
carrier peak at the trip, which needs an inversion coefficient near 0.1 at rest. The first
diodes rested near 0.5 to 1 and went square-law at each peak. Their gate capacitance also
coupled a quarter of the carrier straight onto VS, which the diode then no longer saw.

Fix: half units of w=8u l=0.5u, the same 4 um² for matching. The product of the
inversion coefficient and the share of gate capacitance goes with the square of the length,
so the short device improves both. The threshold testbench then gave 129 mV at tt.
