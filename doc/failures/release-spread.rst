Release spread under mismatch
=============================

Over 30 fixed seeds at slow the release from a 600 mV carrier had a mean of 59.3 ns and a sigma
of 3.98 ns, and 14 of the 30 runs were over 60 ns (a copy of the release testbench cut at
2.75 us, schematic of the bias and release block, detector and comparator extracted, commit
e1906e3). Its detector part, from the cut to VS below VR, had a sigma of 3.24 ns (11 % of its
28.5 ns), and its comparator part 1.63 ns (5.4 % of 30.4 ns).

Evidence
--------

The same 30 seeds were run with one group of devices made larger at a time:

.. list-table::
   :header-rows: 1

   * - Group made larger
     - Detector part (ns)
     - Sigma (ns)
     - Sigma over mean
   * - none
     - 28.5
     - 3.24
     - 11.4 %
   * - sensors, their bias diode and sink, and the event sink (W and L doubled)
     - 29.4
     - 3.03
     - 10.3 %
   * - SENSE diode and its QUIET and arming mirrors (W four times, minimum length kept)
     - 54.8
     - 6.53
     - 11.9 %
   * - SENSE diode, mirrors, QUIET pull-up and fire inverter (W and L doubled)
     - 56.0
     - 5.44
     - 9.7 %

No group of devices set the spread on its own: four times their area left it within a few percent
of the detector part. The two larger mirror groups slowed the release by almost two, because their
gate capacitance sits on SENSE, and their spread grew with it.

What moved the spread was the sensors' current. Once the last event has passed, SENSE must fall
from the level of its diode to where the QUIET mirror lets go, driven by the small difference
between the event sink (4·I_B) and the sensors' rest current (2·I_B) over SENSE's capacitance.
Every mismatch that shifts that difference shifts the fire delay in proportion. With the sensors
at two and then four times their current, the SENSE diode as much wider and the fire inverter at
mid-rail, the detector part's sigma fell to 1.96 ns (7.3 % of 27.0 ns) and then to 1.38 ns
(5.6 % of 24.5 ns), close to the comparator part's 5.4 %. That share is common to both parts,
which the bias current sets alike.

Fix
---

The sensors, their bias and the event sink run at four times their current (about 0.7 uA in all at
rest at tt), and the SENSE diode is four times as wide. The release at slow is 53.1 ns nominal (signoff
sim, release, schematic with the detector and comparator extracted), against 56.7 ns before. The
figure over 30 seeds at slow is the row release_mismatch, with its result in the README.
