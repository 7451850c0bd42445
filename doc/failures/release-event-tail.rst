Fire node held low after the last event
=======================================

With the replica-biased sensors the slow release was 55.6 ns at 600 mV, and 58.3 ns after the
fire node's pull-up was raised. The fire node QUIET reached only 0.33 V 20 ns after the cut
(release testbench at slow, QUIET, ARMB and FIREB saved).

Cause: the mirrors from the SENSE diode were 0.5 um long, about 35 fF of gate on SENSE. Once
events stop, the diode discharges SENSE with its own current, which falls as C·n·U_T/t, so the
six-fold mirror kept pulling QUIET down with more than its 0.8 uA pull-up for over 10 ns.

Fix: the SENSE diode and its mirrors at minimum length, about 6 fF on SENSE. QUIET then crosses
its inverter's threshold about 15 ns after the last event at slow, and the release testbench
gives 46.3 ns at slow and 600 mV.
