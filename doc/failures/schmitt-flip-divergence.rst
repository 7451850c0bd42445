Whole-circuit runs stopped at the hold timer's Schmitt flips
=============================================================

Whole-circuit runs stopped with "Timestep too small ... trouble with node sup2". At tt the
600 mV frame stopped at 4.197 us and the 220 mV frame at 15.259 us, and the hold testbench
stopped at fast. The first cut took the demodulator's latch for the cause, which was wrong.

Evidence. Both tt frames were run again with every node saved, and with floating-point traps
set around the evaluation of the kit's compact models, which logged the node voltages that
each Newton iterate handed to the models. In both runs the last accepted point lies inside a
flip of the hold timer's rise Schmitt trigger: sharp_rise falling through 0.41 V, set still
at 0 V, tail_p_rise rising through 0.80 V. The next step tried was 1 ns long. Its first
Newton iterate put set at −2.4 V and tail_n_rise at −2.8 V (−6.1 V and −12.6 V in the
220 mV frame), the following iterates reached hundreds of volts, and after 100 iterations
the solution was NaN. Each of the 13 shorter steps that followed, down to 1.25e-21 s,
started its Newton iteration from that NaN solution, so none converged. The node named in
the message is only the first free node of the netlist (sup2, or pri1 with an ideal supply).

Cause. Nothing limited the Newton step of the kit's PSP models in these runs (their
iterates reached hundreds of volts), so a step across a regenerative flip that ends well
inside the time step can run away. With minimum-length devices the set edge took 0.39 ns
(10 to 90 %, hold testbench at fast), while the slow ramp before it let the time step grow
to 1 ns.

Fix. Every device of both Schmitt triggers and of the set-reset latch in the hold timer is
1 um long, so the set edge takes 4.3 ns at fast and the time-step control follows the flip.
Both tt frames then ran their 40 us and decoded 32 of 32 bits, and the hold testbench
completed at fast. The longer devices also moved the Schmitt triggers' switching points and
added about 10 ns to the hold time (edge delays of 84.5 and 85.7 ns at tt, 118.0 and
119.3 ns at slow), so the timing resistors were shortened from 195 to 165 um. The hold
testbench then gave 72.7 and 73.8 ns at tt, 101.5 and 102.8 ns at slow and 49.9 and
51.0 ns at fast. The rising and falling delays now differ by 1.2 ns, the extra gate that
the falling edge passes in the longer latch. The demodulator's latch nodes went
back to wire estimates of 1 fF, and 2 fF on its strobe, in place of the 5 and 20 fF that had
been added against the stop.

Every figure in this note comes from the schematic, in single testbench runs with
``signoff sim`` at one corner each.

Tried and dropped. Devices 1 um long in the demodulator's StrongARM latch, its NOR latch and
its register keepers. At fast the latch took about 2 ns to regenerate, and the NOR latch had
not flipped when the 3 ns strobe ended, so the demodulator testbench decoded 15 of 19 bits
and the fast 220 mV frame 15 of 32. Before the cause was known, reltol, rshunt, gmin, KLU,
trapezoidal integration, damping of the supply feed and extra node loads were tried, and
none held for a whole frame. The supply grid load, the damping of the feed, the pad
capacitance, reltol 1e-4 and rshunt 1e12 remain, since each is a fair estimate on its own.
