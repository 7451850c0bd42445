Bounded events left some parts unarmed
======================================

With the sensor bound set by a 200 nA PB copy into two stacked NMOS diodes of 0.15 um by 0.13 um,
the release at slow and 600 mV over 30 fixed seeds (signoff sim release, schematic of the bias
and release block, detector and comparator extracted) timed 18 seeds between 41.9 and 53.6 ns,
three between 73 and 103 ns, eight between 211 and 242 ns, and one not at all, where the landed
circuit gave a mean + 3 sigma of 62.5 ns.

Evidence. Copies of seeds 9 and 3 saved the release block's nodes. Under the carrier seed 9's
ARMB sat at 0.94 V, so ARM never rose and the sinks alone took VS down, while seed 3's ARMB sat at
0.05 V and its assist fired 25 ns after the cut. Operating points of the bias and release block
with RF held 0.8 V above VDD, over 30 seeds at slow, put a sensor's bound between 0.98 and 3.79 uA
(2.56 uA without mismatch), against the 2.3 to 3.9 uA of crest current that the arming level
asks for.

Cause. The two diodes that set LIMIT had 0.02 um² of gate each, so their threshold mismatch moved
LIMIT by tens of mV and the bound by a factor of about three between parts. Where it fell low, the
clipped events pulled ARMB less than its 0.6 uA pull-up on average.

Fix. LIMIT's copies are 0.3 um wide, fed by two PB copies, and the arm mirror is 1.8 um wide
instead of 1.2 um. The same operating points then put the bound's sigma at about a fifth of its
mean, and the 30 seeds at slow released between 42 and 54 ns (mean + 3 sigma 55.3 ns, copies of
the sign-off seeds' decks run with ngspice on the changed netlist). A bound 2.2 times higher also
armed every seed, but drew 15.7 uA at tt and 600 mV, past the 15 uA row.
