Hold timer runs stopped when a ramp tripped
===========================================

A weak PMOS from the speed-up output back onto the ramp node, meant to cut crowbar current,
made the slow and fast runs of the hold testbench stop with "timestep too small", and a 1 ns
time step let ngspice flip the output latch with neither input asserted.

Cause: the positive feedback snapped the ramp node faster than the step could follow, and the
latch nodes had no capacitance of their own. The kicker saved no current either, because
charging the ramp capacitors dominates.

Fix: the kicker is removed, and the latch and Schmitt trigger outputs carry 1 fF wire loads.
