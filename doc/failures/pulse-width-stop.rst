Pulse-width run stopped at COMP's rising edge
=============================================

The pulse_width run at fast with a 600 mV carrier stopped with 'Timestep too small' at
24.0413 us, naming node sup2, in the sign-off runs of commits 24259e4 and 312bebf and in a
single run (signoff sim, fast, carrier_mv=600) on commit 97cafd7, with the detector and
comparator extracted.

Evidence
--------

A copy of the run's deck with its stop time at 24.05 us was run with the Newton-iterate trace
(newton-trace, from 24.0405 to 24.0425 us). The last accepted point is 24.04127 us, 41 ns into
the burst that starts at 24.0 us, on COMP's first rising edge of that burst. The next step,
1 ns long, did not converge:

- From the first iterates, COMP (the comparator's output, node OUT of its minimum-length output
  inverter xbuf2) swung between -0.04 V and 0.82 V from one iterate to the next, while the
  inverter's input YB fell. At iterate 17 COMP went to -6.5 V, and the largest conductance was
  that of the hold timer's fall-timer reset XMNFS, whose gate is COMP.
- At iterate 58 the hold timer's in_bar (its input inverter's output) went to 357 V, and two
  iterates later every node overflowed. Each shorter retry started from that NaN vector.
- The start-up hold's node READYS, taken for the cause before, did not move in the diverging
  attempt.

COMP closes a regenerative loop: the falling-side hysteresis switch xhysteresis (0.13 um long)
adds current to X when COMP is high, X drives the second stage, and the second stage drives COMP
through two inverters, the last of them 0.13 um long. COMP also drives the hold timer's input
inverter and its fall-timer switch and reset, all 0.13 um long. A 1 ns step across that edge
lets Newton's iterate swing COMP by more than the supply, and the models are not limited.

The same deck was run at 25 supply values from 1.32 V x (1 - 1.2e-4) to x (1 + 1.2e-4) in
steps of 1e-5 relative (schematic of every block but the detector and comparator, which are
extracted). 4 of the 25 runs stopped: at 0.314 us (during start-up after EN, while COMP
pulsed), and at 7.041, 14.041 and 24.041 us, each 41 ns into a burst on COMP's rising edge.
The trace of the stop at 0.314 us shows the same node first: COMP swung between 0.18 and
0.81 V over seven iterates and reached -299 V at the eighth.

Fix
---

- Hold timer: the input inverter and the four timer switches and resets are 0.5 um long. The
  timing resistors went from 165 to 162 um to keep the hold time centred (hold testbench,
  schematic: 73.1 and 74.2 ns at tt, 101.5 and 102.8 ns at slow, 50.7 and 51.7 ns at fast).
- Comparator: the output inverter xbuf2 (now w=1u and 0.5u, l=0.5u) and the hysteresis switch
  (w=0.5u l=0.5u) are 0.5 um long. Its drawn cell was redrawn. Hysteresis moved from 20.0,
  16.4 and 26.9 mV to 21.0, 17.6 and 27.6 mV at tt, slow and fast (signoff/core.toml,
  extracted), and the release at slow from 54.3 to 56.6 ns (release testbench, signoff sim).

After these two changes the same sweep, on a copy of the pulse_width deck at fast and 600 mV
with its stop time at 24.05 us, stopped at 1 of 25 values (12.0956 us, 96 ns into a burst,
as ENV rose). Its trace put the demodulator's decision latch first: QB went from 0.41 V to
-1997 V at the sixth iterate of a 0.11 ns step, as the strobe fired. The latch is two NOR gates,
and the inputs that close its loop were 0.13 um long.

- Demodulator: in each NOR gate of the decision latch the loop input (its pull-down and its
  stacked pull-up) is 0.5 um long, the pull-up twice as wide, and the input that sets the latch
  stays at 0.13 um. The demodulator testbench still decodes 19 of 19 bits at tt, slow and fast.

The same sweep on a copy of the deck with all three changes (the detector's wider well switch
included, drawn and extracted) then completed at all 25 values, 0 stops against 4 before the
first change and 1 after it. The uncut run of that deck (pulse_width, fast, 600 mV, signoff sim)
decoded 32 of 32 bits. The demodulator's start-up hold capacitor was moved from VSS to VDD after
this sweep, which changes nothing at these edges but does change the roundoff of the run, so
the sign-off run of .ci/run is the later check.

Every sweep ran the deck that sign-off assembles (detector and comparator extracted, other
blocks as schematics), with ngspice on one thread, the supply set by editing the deck's vdd
parameter.

Earlier attempt
---------------

Before the trace, the start-up hold's stack was reordered so that the device that ENV switches
sat next to VSS (commit b7becb0). A single run of pulse_width at fast and 600 mV then decoded
32 of 32 bits, but the sign-off run stopped every whole-circuit run at slow at 0.988 us, and the
change was reverted. That start-up hold has since been replaced (see the demodulator's start-up
hold in the design review).
