Comparator slower once drawn
============================

With the comparator drawn and extracted, the release testbench at slow gave 66.1 ns against
52.4 ns on the schematic, and the comparator's share grew from 25.1 to 38.7 ns. A run with the
comparator's inner nets saved showed the filtered input INPF reaching VR 15 ns after VS did, X
then taking 20 ns to rise, and Y falling only after that.

Cause: the input filters (rhigh l=15u) had about 13 ns of time constant at slow against the pair's
gate capacitance, and the drawn tracks added to X and Y, where the second stage's sink of four
2 um fingers (about 1.2 uA) pulled Y down slowly.

Fix, in two steps. A sink of eight fingers first, with the second stage left small, moved the
fast threshold to 243 mV because the second stage could no longer carry the sink at the load
diode's level. The second stage was then sized to the load diode's current density at minimum
gate area (w=2u l=0.5u) and the filters shortened to l=8u. On the extracted core the release
testbench gives 54.3 ns at slow and 20.9 ns at fast, and the threshold testbench 99.9 mV at slow
and 137.6 mV at fast.
