Pulse-width run stopped on a NaN solution
=========================================

The pulse_width run at fast with a 600 mV carrier stopped with 'Timestep too small' at
24.0413 us, naming node sup2, in the sign-off runs of commits 24259e4 and 312bebf, and again in
a single run (signoff sim, fast, carrier_mv=600) on commit 5848885. The run of b8507f4, before
the demodulator's start-up hold gained its reset by ENV, decoded 32 of 32 bits.

Evidence, from a copy of that run's deck saving every node from 23 us and writing them up to
the stop, and from a second copy with ngspice's debug messages on:

- At the last accepted point every node lies within the rails. The step had been 0.5 to 0.6 ns
  for the 20 points before it and fell to 1.25e-21 s in one retry sequence.
- With debug messages on, ngspice reports node sup2 as NaN at every retry. sup2 is the first
  free node in the matrix, so the whole solution was NaN from the first Newton iteration. This
  is not a stiff node failing its convergence test.
- The stop falls 41 ns into the burst that starts at 24.0 us, on COMP's first rising edge of that
  burst. The comparator's first-stage output Y is at 0.48 V and rising, and COMP is at 0.7 mV.
- The start-up hold's stack had ENV on the device next to READYC and READYB1 on the device
  next to VSS. With READY up, READYS was charged to 0.765 V by the previous burst and left
  floating between two off devices.
- The two stack devices alone, at their last terminal voltages and the same corner, solve
  without NaN. The device that returns the NaN was therefore not found.
- A copy of the deck without the two stack devices ran the full 40 us.

Cause, as far as it was found: the NaN arises in the whole circuit at that comparator edge. It
appears only with the stack that leaves READYS charged and floating. How the two interact in
the solver was not found.

Attempt, not kept: the stack was reordered so that the device that ENV switches sat next to VSS
and every burst pulled READYS to VSS (commit b7becb0). A single run of pulse_width at fast and
600 mV (signoff sim, schematic with the detector and comparator extracted) then decoded 32 of 32
bits, and the demod testbench at fast gave READY 0.243 us after EN and 19 of 19 bits. But the
sign-off run of .ci/run on b7becb0 ended SIGNOFF FAIL: every whole-circuit run at slow (decode,
ripple_idle, ripple_frame, pulse_width) stopped with 'Timestep too small' at 0.988 us, before any
carrier, during the start-up hold. The reorder was reverted, so the circuit is that of commit
5848885 again and the fast, 600 mV pulse_width stop stands. The slow stops were not read from a
saved run. No mend is found yet.
