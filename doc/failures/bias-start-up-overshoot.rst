Bias overshot after EN
======================

At fast, NB rose to more than twice its final level each time the bias started. The symptom in
the whole receiver is the start-up pulse on COMP listed as startup_env in signoff/pending. The
new nb_peak_ratio figure of the startup testbench, run on the former bias (a copy of the fast
run's deck with the former ferdet_bias, plain ngspice, schematic), gave 2.42 after EN, with NB
at 400 mV 0.136 us after EN rose against 165.5 mV final, and 2.03 on the 1 us supply ramp. At
slow it gave 1.30.

A run of the former bias alone at fast, with its 300 fF gate loads and EN toggled, showed the
mechanism. When EN rose, the kick node sat at VDD, and the kick device pulled PB from 1.32 V to
0.62 V within 10 ns. The kick node then fell only through the release device against its 150 fF
coupling capacitor. It was still at 0.51 V when NB peaked, and NB stayed above 1.2 times its
final level until 0.3 us after EN.

Cause: the kick delivered microamps and was cut by a slow discharge rather than by the core's
own current. The kick node was also armed only by the EN-low preset or by the supply ramp
through the capacitor. With EN strapped high on a slow ramp or in an operating point, nothing
but leakage set it. That part did not show in ngspice. The former bias also started in the new
DC-supply case (from the zero state as the first guess at tt and fast, and in the whole
testbench at slow and fast) and on the 1 ms ramp (slow and fast).

Fix: the kick is replaced. A stack of five thresholds enabled by EN carries 7 nA at tt whether
or not the core runs, and its copy pulls a sense node low. Sense low turns on a long PMOS
(w=0.15u l=30u) into NB, 190 nA at tt. Once the core runs, a copy of the p diode lifts sense to
VDD and the injector is off, so the zero state is not a solution. The injector stays below the
core's branch current except at ss and 1.32 V, because a stronger one starts the core sooner but
lifts NB further. In a reduced deck with the testbench's enable case (plain ngspice, tt,
schematic), l=10u settled in 0.69 us with a ratio of 1.21, l=30u in 1.33 us with 1.05 and l=40u
in 1.84 us with 1.03. EN low holds sense and the cut drain at VSS, so every node of the block is
at a rail or on a diode.

The startup testbench (signoff sim, bias schematic, detector extracted) then gave these peak
ratios after EN: 1.056 at tt, 1.035 at slow, 1.031 at fast, 1.103 at ss, 0 C and 1.32 V, and
1.007 at ff, 70 C and 1.08 V. The bias settles within 5 % in at most 3.06 us (slow, carrier on
the ramp).
