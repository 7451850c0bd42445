READY latch flipped by a simulator retry
========================================

In the demodulator testbench at tt (run build/demod/v5_demod_tt, schematic) the second
demodulator, whose ENV stays high until 4 us, reported READY rising at 1.800 us, before its
hold had ended and while ENV was high.

Evidence. A copy of the deck with the same 50 ns maximum step saved READYLB falling from VDD
to 0 V at 1.800 us while DONEB was still at VDD (it fell at 1.818 us). With a 10 ns maximum
step READY rose at 4.001 us as intended. newton-trace showed the first iterate of the step to
1.8013 us already holding READYLB at 0.12 V, and nodes of that demodulator swinging to 7 V
within the same step.

Cause. After a rejected attempt ngspice starts the next one from the last iterate, so a
bistable loop with nothing else defining it can settle in its other state. Before the hold
ends, the ready latch's loop of 1 um devices was held only by itself.

Fix. An NMOS driven by DONEB (xreadyclear) holds READY low until the hold ends and again
once EN falls, so the loop has a single solution then. The same deck then gave READY at
4.001 us, and the testbench gave late_ready_ok = 1 at tt, slow and fast (runs
build/demod/v6_demod_tt, v6_demod_slow, v6_demod_fast). Between the end of the hold and the
next ENV fall the loop is still bistable.
