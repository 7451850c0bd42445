Demodulator's operating point needs gmin stepping
=================================================

An operating point of the demodulator with EN low, a DC supply, NB at VSS and PB at VDD did
not converge by plain Newton iteration (gminsteps=0 srcsteps=0) at most corners. Over tt,
slow and fast, three supply values each (nominal and 1e-4 either side) and ENV high or low,
the demodulator of commit 97cafd7 converged in 6 of 18 cases and the revised one in 2 of 18
(decks in build/demod/op).

Evidence. newton-trace on the failing decks showed every iterate inside the rails up to the
second, and the third iterate putting a stacked node of the decision latch or the input of a
kit inverter load at thousands of volts, after which the solution went to NaN. A chain of
five minimum inverters with its input at VSS failed in the same way at tt and slow (0 of 6)
and converged at fast, while chains of one to four inverters converged in all 9 cases.

Cause. The kit's PSP models as loaded here have no limiting of the Newton step, so from the
all-zero starting point a few gates in series already overshoot, as enable-low-newton.rst
found for the bias and the hold timer. This is not a matter of the demodulator's off state.

Not mended. With ngspice's default dynamic gmin stepping all 18 cases converge, with or
without the bias in the deck, and every demodulator node sits at a rail except TAIL (0.04 to
0.10 V, on the latch's input pair), the stacked nodes of the NAND gates whose upper device is
on (0.84 to 1.13 V, one threshold below VDD) and, with ENV low, the stacked node of the
ENV gate (0.01 to 0.05 V). Detector, release block and comparator converge by plain Newton
iteration in all 15 cases tried when NB and PB are sources, and fail at tt and slow when the
bias is in the deck.
