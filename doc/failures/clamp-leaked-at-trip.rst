Static clamp leaked at the trip
===============================

With the clamp's follower at w=0.5u, the threshold testbench gave 220 mV at the fast corner
against at most 170 mV, while the detector alone (clamp removed) gave about 140 mV.

Cause: VS carries the carrier sawtooth, tens of mV at 40 MHz. The clamp's exponential law
rectifies its peaks, so the clamp drew a share of the sink current while the mean of VS was
still below VR. Two mends failed on the way. A common-gate sense with a 20 nA load rectified
the same peaks into a slow node and held the shunt on, which crushed VS. A 10 kohm and 1.5 pF
filter in front of the clamp added its capacitance to C_S at the release time scale, and the
release at tt grew to 221 ns.

Fix: the follower is w=1u, which moves the clamp's onset up, and the threshold testbench gives
161 mV at fast, 128 mV at tt and 123 mV at slow. The release lost by the higher clamp level is
won back by a release assist. A PMOS from RF with its gate on VDD conducts only on carrier peaks
above VDD plus its threshold, about 0.4 V, so it is off at every trip, and its current switches
a 1.6 uA sink (PTAT, from NB) onto VS while a large carrier is on and for some 30 ns after it
stops. The release testbench then gives 42 ns at tt, 11 ns at fast and 96 ns at slow.
