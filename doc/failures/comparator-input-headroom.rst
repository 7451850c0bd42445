Comparator stuck high at fast
=============================

With the averaging capacitor removed and the tail raised from 1 to 2 uA, the threshold
testbench at the fast corner saw ENV high even at a 40 mV carrier, so the bisection gave no
answer. A 700 ns run at 40 mV, with every node saved, had COMP high from the first step and X
at 0.66 V, with TAIL at 0.63 V and D at 0.66 V.

Cause: the mirror loads (w=2u l=2u) carried 1 uA each and dropped 0.66 V at 1.32 V and 70 C.
With the inputs some 0.2 V below VDD, the input pair's drains sat 30 mV above its source, so the
pair was in triode and the first stage had no gain.

Fix: loads at w=4u l=2u and the second stage at w=8u l=2u. Loads of w=8u gave more headroom but
the larger gate capacitance added 12 ns to the comparator's fall at slow (54.4 ns against
43.0 ns of release, release testbench at slow on the schematic).
