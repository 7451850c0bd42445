Operating point with EN low still needs gmin stepping
=====================================================

With xoffy in place, the comparator's operating point with a DC supply and EN low was checked
on the schematic at tt, slow and fast. The bias was powered with EN low, and VS and VR were
either held at VDD by sources or driven by the detector and the release block. Each deck was
run at 25 supply values within 1.2e-4 of the corner's VDD. A value counts only where plain
Newton iteration converged, with no gmin or source stepping.

.. list-table::
   :header-rows: 1

   * - Circuit with EN low
     - tt
     - slow
     - fast
   * - comparator, NB and PB held by sources, VS and VR at VDD
     - 25
     - 25
     - 25
   * - bias and comparator, VS and VR at VDD
     - 25
     - 21
     - 25
   * - bias, detector and release
     - 25
     - 25
     - 25
   * - bias, detector, release and comparator
     - 0
     - 13
     - 1
   * - the same with NB and PB held by sources
     - 25
     - 24
     - 25
   * - bias, detector, release, comparator and hold timer
     - 0
     - 0
     - 0
   * - the same with NB and PB held by sources
     - 0
     - 0
     - 25

Dynamic gmin stepping completed in every run. Y and COMP then sit within 1.5 mV of VDD (fast),
and TAIL, X, D and HYST sit where the pair and the load diode carry the tail's leakage
(0.99, 0.99, 0.99 and 0.86 V at tt).

Evidence. The decks were written from the headers of the sign-off runs in
build/comparator/cc_sch_CORNER and traced with newton-trace from a start at 0 V. In the failing
slow value of the bias and comparator (VDD 1.0800216 V), the second Newton solve put NB at
-198 V and OUT at 1520 V, and the first stage then wandered for 60 iterates before the solution
overflowed. With the detector and release at tt, the same solve put NB at -1958 V, the bias's
enable_b at 60 V and YB at -6.0e4 V. With the hold timer, its rise Schmitt trigger node
tail_n_rise reached 2.9e4 V first, even with NB and PB held by sources.

Cause. At the first solves every device sits near zero bias, so nodes with only weak
conductance take steps of kilovolts, and the kit's PSP models do not limit them
(shared/tool-notes.md). NB in the bias is such a node, and the comparator's nodes follow
it through its NB copies. With NB and PB held, the comparator converges at all 75 values alone
and at 74 of 75 behind the detector and release, so the divergence does not start in it.

Tried and dropped. xoffy from 0.3 to 2 um wide at l=0.13 or 0.5 um, an EN-gated PMOS on X, on
TAIL, or on X and D, and the comparator without its hysteresis device. The counts moved between
0 and 25 of 25 with no trend, so none of these was kept.

Open. The bias's NB node and the hold timer's Schmitt triggers, with EN low, are where plain
Newton iteration diverges.
