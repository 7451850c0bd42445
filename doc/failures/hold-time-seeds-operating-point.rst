Hold-timer seeds lost to one operating point
============================================

``make characterise`` recorded no figure of the hold_time testbench at slow or fast: every
delay and level read "not measured".

Evidence. On commit 38baca4, with the same circuits and deck as that record, ``signoff sim
characterisation/ferdet.toml hold_time --corner slow --samples 0`` printed delays of 98.28 and
99.44 ns (rise, fall), OUT at most 6.9e-8 V where IN is low and 1.08 V where it is high; at
fast 49.10 and 50.11 ns, 3.5e-6 V and 1.32 V. With ``--samples 3`` at slow every seed printed.
The waves of IN and OUT (a copy of the deck with wrdata, seed 29 at slow) with EN started as in
the fix below, put each edge of OUT 99 to 100 ns after its edge of IN, from 10 % to 90 % within
0.5 ns, and every window of the levels starts 100 ns or more after the edge of OUT before it,
so neither a qualifying level nor a window was wrong. The 30 seeds at slow (``-j 2``) printed
at 29 seeds; at seed 29 ngspice stopped before the first time step: "Transient op failed,
timestep too small ... trouble with node nb", after dynamic gmin stepping, true gmin stepping
and source stepping had all failed, with NaN on every node. The same deck run by hand on that
seed stopped the same way. The 30 seeds at fast, run alone, all printed.

Cause. The deck held EN high from t=0, so the operating point had to find the running bias,
hold timer and demodulator at once. Copies of the seed-29 deck, operating point only, narrowed
it down: the bias alone, the bias with the hold timer, and the bias with the demodulator but no
hold timer all solved, and so did all three with the demodulator's EN at 0 V or stepped up at
20 ns. Only all three with the demodulator enabled from t=0, its input driven by the hold timer,
failed. So the trigger is the enabled demodulator behind the hold timer, not the bias cell on its
own. signoff marks a row not measured when any of its runs gives no value, and one row holds both
corners, so the single failed seed at slow emptied the fast column as well.

Fix. EN of the bias and the demodulator is low at the operating point and rises at 10 ns, the
state from which the current testbench starts (it needs only gmin stepping), and the pulses start
3 us later, after NB has
settled (within about 1 us at seed 29, slow) and the demodulator load is ready. The hold timer
draws no bias itself. At seed 29 the operating point then completed by dynamic gmin stepping.
The levels and windows are unchanged, moved by the same 3 us, so an output that never switched
still gives no delay. Over the same seeds the delays moved by at most 0.07 ns.

The fixed deck printed every seed at both corners (``signoff sim characterisation/ferdet.toml
hold_time -j 2``, 30 seeds each): mean ± 3 sigma 96.22 to 101.61 ns (rise) and 97.69 to
101.81 ns (fall) at slow, where both rows are missed against the 100 ns limit, and 48.26 to
50.56 ns and 49.38 to 51.17 ns at fast, met. At tt without mismatch it printed 70.75 and
71.79 ns, the figures of the hold testbench.
