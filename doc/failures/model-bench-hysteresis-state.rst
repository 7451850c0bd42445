Model testbench read the comparator in its high state
=====================================================

The first cut of the model testbench took the comparator's transfer and noise at a DC point just
below its rising trip, with VS and VR held by sources. At fast the run failed: the step that
times the hold timer found no rising edge, and the operating point showed Y at 1.21 V and COMP
high with VS 10.5 mV below VR.

Cause: at the VR level of the detector (0.18 V below VDD at fast) the comparator trips at
-8.5 mV and falls at -43.9 mV, so the point lies inside the hysteresis, where COMP has two
states. The operating point landed in the high one. At tt it had landed in the low one, so the
figures there looked right. A `.nodeset` on COMP, Y, X and YB did not move it.

Fix: the testbench holds COMP at VSS with a source while it takes the transfer and the noise,
so the hysteresis stays off and the point has one state, as it has while a carrier builds up.
The hold timer is timed on a second instance driven by a kit inverter, whose input is first held
high and low for longer than the hold time, because its own state at the operating point is not
known either. The DC sweeps of the trips start outside the hysteresis for the same reason: a
sweep up from 40 mV below VR, and one down from 10 mV above it to 100 mV below.
