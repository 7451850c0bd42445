Operating point failed with EN low
==================================

After the hold timer's resistors were shortened, every whole-circuit run at the fast corner
ended before its first time step with "Transient op failed, timestep too small". Plain
Newton iteration, dynamic and true gmin stepping and source stepping all failed, and the
last iterate was NaN on every node.

Cause. The benches held EN low at t=0 with the supply already up, so the bias was off and
the comparator's tail and first stage, the detector outputs and the latches were set only
by leakage. Plain Newton iteration had already failed in every whole-circuit run before,
and dynamic gmin stepping had rescued it. An operating-point run of the fast 220 mV frame
failed with the 165 um resistors and passed with the former 195 um ones, and it passed with
165 um when EN was high from t=0. The operating point with EN low is therefore a matter of
luck, not of the hold timer.

Fix. The bench supply ramps up from 0 V over 100 ns, so each run starts from the trivial
operating point with every node at 0 V and the transient powers the macro up, as the chip
does. TRIM0 is strapped to the macro's VDD through 1 kohm instead of to its own source. The
operating point of the fast frame then needs no stepping at all. Nodes that only leakage
sets while EN is low are still in the circuit.

These runs are of the schematic, made from the fast frame's deck as sign-off wrote it.
