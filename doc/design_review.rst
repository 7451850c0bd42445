Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second
reading of the plan and the specification added cases S1 and S2. Each of these held for the
plan as written. A review of the first cut's runs found cases C1 to C8, of which only C8 is
mended and listed here so far. The last column names the testbench or run that covers each
case, and says where the cover is still missing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A hold time made from the PTAT current and a Schmitt trigger ratioed to VDD falls
       to about 38 ns at the fast corner, so a 40 ns glitch passes.
     - serious
     - The hold time is R·C·ln(VDD/(VDD−V_M)) of an rhigh resistor and a cap_cmim, which
       does not depend on VDD. Each edge of the input has its own timer, so both edges are
       delayed alike whatever the inverter threshold V_M is.
     - hold bench at every corner prints the rejection edge of each polarity (75, 100
       and 50 ns at tt, slow and fast). The ff, 70 C, 1.08 V crossing, run once by hand
       with the hold bench, gives 50 ns.
   * - R2
     - A detector fast enough to release in 60 ns moves the threshold far up at the fast
       corner, and a soft clamp near VR moves it too.
     - serious
     - k = I_D·T/(C_S·n·U_T) near 2 at tt. A wide PMOS clamp on VS, whose gate is a
       source follower of VR, has no loop and sits far enough above the trip to leave it
       alone. A release assist, a PMOS from RF that conducts only on carrier peaks above
       about 0.4 V, switches a bounded sink onto VS while a large carrier is on and for
       some 30 ns after it stops. It is never driven by COMP or ENV.
     - release and threshold at every corner, and the 220 mV frame at fast. The clamp and
       the assist have no feedback loop, so no stability run applies to them. In the last
       sign-off run the release was 42 ns at tt, 10.6 ns at fast and 96 ns at slow, where
       the assist barely conducts (listed in signoff/pending).
   * - R3
     - With the signal well on VDD the trip falls to 3·U_T. With the well on RF the drain
       junction is forward-biased by up to 0.8 V at a 600 mV carrier.
     - serious
     - The signal well is switched to the higher of RF and VS by two cross-coupled PMOS.
       Replica wells are on VDD.
     - release prints the peak forward bias of both junctions of the signal diode at a
       600 mV carrier (156 mV at tt).
   * - R4
     - With n near 1.15 the slow trip is about 82 mV, and a 15 mV 3-sigma spread puts the
       mean minus 3 sigma below 70 mV.
     - serious
     - n measured by ``make tables`` on the diode's own half unit (w=8u l=0.5u) is 1.25 at
       27 C, so n·U_T·ln 5 is 52 mV, and the release testbench measures 53.5 mV between VR
       and VS at rest (tt). Comparator inputs are 10 um² each, diode half units 4 um².
     - threshold_mismatch, 30 seeds at each corner.
   * - R5
     - An 80 % '1' at 600 mV leaves about 100 ns of comparator low time against a slow
       hold time of about 100 ns.
     - serious
     - Detector lag cut by the release slew of about 2.7 mV/ns at tt; decision at 55 %
       of the bit.
     - pulse_width at every corner prints the shortest comparator gap and ENV widths.
   * - R6
     - The runs first planned need about 160 CPU minutes.
     - serious
     - One pulse-width frame holds all 16 ordered pairs of extreme pulses. The threshold
       is found by bisection over settled carrier steps. CI prints the wall time.
     - The sign-off part of a clean-clone run of .ci/run took 1091 s wall and 7684 s of
       CPU on 8 cores. The 2-core run has not been made.
   * - R7
     - DATA setup and hold of 200 ns cannot be promised.
     - minor
     - Setup is the shortest ENV low time and hold the shortest ENV high time.
     - frame and pulse_width print both, and DATA setup and hold against CLK.
   * - R8
     - At ff, 70 C, 1.08 V the capacitors reach 0.78 V at 55 % of the bit, so an NMOS latch
       pair fails at slow.
     - minor
     - I_DEMOD of 160 nA into 245 fF and 200 fF, and a StrongARM latch with a PMOS pair.
     - demod bench, run by hand at that crossing, prints V1 and V2 at the decision.
   * - R9
     - A 1:5 row cannot be common-centroid.
     - minor
     - Two signal and ten replica half units, RRRSRRRRSRRR.
     - Not drawn yet (listed in signoff/pending).
   * - R10
     - From the start of a 1 ms ramp the bias cannot settle in 10 us, and a carrier at
       power-up forward-biases the RF well.
     - minor
     - settle_us is timed from 95 % of VDD and from EN. Frames start 2.8 us after EN.
     - startup prints each case. The ramp with a 600 mV carrier is not built yet (listed
       in signoff/pending).
   * - S1
     - A VS clamp that shunts the signal diode's current to VSS draws tens of uA at a
       600 mV carrier when the diode rests deep in weak inversion.
     - serious
     - The signal diode rests near an inversion coefficient of 0.1 but is short (l=0.5u),
       and the clamp holds VS about 140 mV above VR at 600 mV, which lowers the diode's peak
       gate drive. The diode's extra current while a 600 mV carrier is on is about 3.2 uA
       at tt and is counted in the supply current.
     - release prints clamp_ua (3.2 uA at tt, 7.5 uA at fast). The current row at 600 mV
       includes it and gives 13.3 uA at tt, against 7.6 uA at 220 mV.
   * - S2
     - The threshold formula's sawtooth term k/2 overstates the loss. Charge balance
       fixes the mean of exp(VS/(n·U_T)), so the term is k/2 − ln(k/(1−e^−k)). With k
       near 1 at slow the 80 % '1' gap is lost.
     - serious
     - The detector uses the corrected term and runs at k near 2, with the release slew
       that this allows.
     - threshold at every corner (126, 120 and 159 mV at tt, slow and fast), and
       pulse_width at slow, which decodes 32 of 32 bits at 220 and 600 mV with a shortest
       ENV low time of 121 ns.
   * - C8
     - Whole-circuit runs stopped with "Timestep too small" in flips of the hold timer's
       Schmitt triggers. The Newton iteration of a 1 ns step diverged to NaN, and every
       shorter step restarted from that solution.
     - serious
     - Every device of the Schmitt triggers and the set-reset latch of the hold timer is
       1 um long, so a flip lasts a few ns, and the timing resistors were shortened to
       keep the hold time near 73 ns at tt. The demodulator's latch nodes carry wire
       estimates again. The bench supply ramps up from 0 V, because the operating point
       with EN low had needed gmin stepping and then failed at fast.
     - Every whole-circuit run of the sign-off run of .ci/run completes at tt, slow and
       fast. The whole circuit has not been run at the crossings.
