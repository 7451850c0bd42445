Whole-circuit runs stop at the supply node
==========================================

Whole-circuit runs stop with "Timestep too small ... trouble with node sup2", the node of the
bench's supply feed next to the macro. The time of failure moves with every change to the
deck or its options. At the typical corner with a 600 mV carrier it falls on a rising edge of
ENV, some 196 ns into a bit. The failure is not mended.

Cause, as far as it was traced: the decision of the demodulator's latch. Two runs of the
typical 600 mV frame to 6.6 us went past every failing time: one with the demodulator taken
out of the top cell, one with its latch tail held off. Runs with everything else as it is
stopped at 4.2 or 6.2 us. The node named in the message is the first one on the supply, not
the cause.

What was tried and did not hold for a whole frame: reltol 1e-3 and 1e-4, rshunt 1e12 and 1e9,
gmin, KLU, trapezoidal integration, 200 fF and 1 pF of grid capacitance, damping of the 1 nH
by 30 and 3 ohm, a 300 fF pad capacitance, the feed's order of resistor and inductor, the
signal well, a behavioural measuring source, wire loads on the hold timer's Schmitt nodes,
and 1 to 5 fF on the latch nodes with 20 fF on its strobe. Of these, the 200 fF grid load,
the 3 ohm damping, the pad capacitance, reltol 1e-4, rshunt 1e12 and the wire loads remain,
since each is a fair estimate on its own.

Next step: replace the regenerative latch by a static PMOS-input comparator whose output a
pass-gate register samples at the rising edge of ENV, and run the whole frame at each corner.
