Hold timer edges did not match
==============================

With one C_HOLD charged both ways, as in the thesis's hold timer, the rising delay goes with
the speed-up inverter's threshold V_M and the falling delay with VDD − V_M. V_M lay between
0.43 and 0.47 of VDD over the corners, so the two delays differed by 4 to 6 ns at slow, and
the demodulator would read every pulse that much longer or shorter.

Cause: a threshold that is not exactly half of VDD. Copying V_M into the charge currents with
a replica inverter would draw 2 to 10 uA.

Fix: each edge of the input has its own timer, both ramping up from VSS through the same R
and C into the same kind of inverter, and a set-reset latch joins them. Both delays are then
R·C·ln(VDD/(VDD − V_M)) and match whatever V_M is. The hold testbench gives 73.9 and 74.0 ns
at tt.
