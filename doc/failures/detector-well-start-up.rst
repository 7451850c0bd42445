Signal diode's well left floating while EN is low
=================================================

In whole-receiver start-up runs at slow with no carrier (schematic, DC supply, EN rising at
0.2 us), COMP was high again from 1.735 to 2.652 us, after it had first fallen at 1.426 us
(run build/demod/f4_slow). ENV followed, so READY could only rise at 2.757 us, 0.24 us before
the first burst. At tt and fast COMP fell once, 0.67 and 0.33 us after EN.

Evidence. In the operating point with EN low, WELL sat at 0.860 V at slow while VS and RF
were at VDD (deck build/demod/op/release_step_slow). In a start-up run that saved it
(build/demod/well_slow, with a modified bias) WELL fell with VS to 0.68 V and needed until
2.3 us to return to RF, while VS settled at the same pace and lay above VR from 0.8 to
1.65 us. With xwell0 ten times wider, an experiment only, COMP fell at 1.431 us and stayed
low (build/demod/w1_slow).

Cause. While EN is low VS and RF both sit at VDD, so neither well switch conducts and only
junction leakage sets WELL. After EN, xwell0 has only VDD minus VS, about 0.3 V at slow, of
gate drive to recharge the well, and the signal diode's threshold moves with it.

Fix. xwell0 is 2 um wide, drawn as two 1 um halves, one over each signal unit. In the same
whole-receiver start-up at slow (current testbench copied to a plain ngspice deck, schematic),
COMP fell once at 1.427 us and stayed low with the 2 um switch. With 1 um at 0.13 um length, or
0.5 um at 0.13 um, it rose again at 1.73 us. VS and VR then lie within 5 mV of rest 1.95 us after
EN, which sets where ripple_idle starts to count COMP and ENV edges.
