Comparator toggled with the carrier
===================================

At the fast corner with a 250 mV carrier, COMP toggled at 40 MHz and ENV never rose, so the
threshold bisection found no answer.

Cause: VS carries a sawtooth of about k·n·U_T at the carrier frequency. At the fast corner the
first stage's transconductance is 1.8 times typical, and its output node had only its own
parasitics, so the stage amplified the sawtooth instead of averaging it.

Fix: 300 fF (cap_cmim) from the first-stage output X to VDD. Its gain at 40 MHz stays below
0.3 at every corner, while the 1 uA tail still slews X at about 3 mV/ns.

The capacitor has since been replaced by equal rhigh filters in front of the inputs and a
falling-side hysteresis, which keep the comparator's delay short (design note "Release after
carrier loss", section Comparator).
