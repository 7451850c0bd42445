Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second
reading of the plan and the specification added cases S1 and S2. Each of these held for the
plan as written. A review of the first cut's runs found cases C1 to C8, and a review of the
revised plan found V1 to V4. The design note on the release (Release after carrier loss) was
reviewed before it was built by one reviewer who had no part in it and got only the
specification and the note, and its findings are W1 to W13 in the second table. The last column
names the testbench or run that covers each case, and says where the cover is still missing.
Figures come from the sign-off run of .ci/run on commit 24259e4, with the detector and
comparator as extracted layouts and the other blocks as schematics, unless the row names a
single run with signoff sim.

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
   * - C1
     - The release assist of the first cut was on while the carrier was on. At fast and
       600 mV its sink put a sawtooth of −163 to +321 mV on VS − VR, COMP toggled at 40 MHz
       and no bit was received.
     - serious
     - The assist moved into its own block (ferdet_release). It fires only once carrier events
       have stopped for longer than their gap, and only after a carrier has armed it.
     - frame and pulse_width at fast and 600 mV decode 32 of 32 bits with one COMP rise per
       burst.
   * - C2
     - The release testbench timed the first COMP fall after the cut, so at fast it gave
       10.6 ns from the toggling of a receiver that detected nothing.
     - serious
     - The testbench prints a release only when COMP stayed high over the last 200 ns of
       carrier, times the last fall, and cuts two carriers, one at an upward zero crossing and
       one right after a crest. The row takes the longer.
     - release at every corner: 34.1, 54.3 and 20.9 ns at tt, slow and fast, on the extracted
       core in the sign-off run.
   * - C3
     - The first clamp's level was Vtp − Vtn, so it sat 47 mV above VR at fast and moved the
       fast threshold.
     - serious
     - The clamp's gate is set by a PMOS diode below a copy of VR made of a replica half unit at
       a tenth of the replica's current, so its current is exponential in VS − VR with the
       diodes' own slope and about 10 nA at the trip.
     - release prints clamp_mv and tank_ua. threshold gives 116.3, 99.9 and 137.6 mV at tt,
       slow and fast, and threshold_mismatch (mean ± 3 sigma of 30 seeds) 109.2 to 126.5,
       92.3 to 109.8 and 127.3 to 150.3 mV.
   * - C4
     - The 300 fF averaging capacitor on the comparator's first stage, slewed by about 0.7 uA,
       set most of the release and attack delays.
     - serious
     - The capacitor is gone. Equal rhigh resistors in front of the inputs and the input pair's
       gate capacitance take the sawtooth down, the second stage's gate is small, and the tail
       is ten 2 um fingers (2.5 uA at tt), with a second-stage sink of eight.
     - release prints detector_*_ns and comparator_*_ns apart (slow, cut after a crest:
       27.2 ns to the crossing, 27.1 ns in the comparator, extracted core).
   * - C5
     - No hysteresis: leading edges double-pulsed at fast and at ff, 70 C, 1.08 V.
     - serious
     - A falling-side hysteresis, a fifth of the tail switched onto the first stage's output
       while COMP is high, chosen below the rest offset so that the sink alone can still reach
       the falling trip.
     - frame, ripple_frame and pulse_width print comp_rises_per_burst_min and _max, one in
       every run at tt, slow and fast. The core configuration's comparator_hysteresis row
       prints the hysteresis of the comparator alone.
   * - C6
     - The decision at 55 % sat at the edge of the read window.
     - serious
     - Attack and release now both take tens of ns. pulse_width prints the share of the bit that
       each extreme pulse reads and its margin. Single schematic runs over tt, slow and fast at
       220 and 600 mV put the middle of the window at 51.6 %, so C1:C2 is 12:11 (52.2 %). In the
       sign-off run of b8507f4 (extracted core) the lowest share of a 65 % '1' was 61.9 % (fast,
       220 mV) and the highest of a 35 % '0' 44.6 % (slow, 600 mV), a middle of 53.2 % and
       margins of 9.7 % and 7.6 %. The decision was not moved again.
     - pulse_width at every corner and both carriers prints share_*_pct and margin_*_pct.
   * - C7
     - A CLK pulse came 430 to 551 ns after EN at fast and 1.32 V, without carrier.
     - serious
     - The demodulator passes ENV to its logic only once a copy of NB has emptied a capacitor
       that EN low holds at VDD, and READY rises only while ENV is low (1.32, 2.42 and 0.71 us
       after EN at tt, slow and fast, demod testbench). The bias no longer overshoots (D3), and
       the detector's well switch was widened so that COMP falls once after EN (E3).
     - ripple_idle counts DATA and CLK edges from the rise of EN, and COMP and ENV edges from
       2 us after EN (E5). power_up counts DATA and CLK edges on a supply ramp with EN strapped
       high.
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
       fast. The frame at 220 and 600 mV completes and decodes at the four crossings (see Crossing corners).
   * - V1
     - A PMOS clamp has the diode's own slope, so one harmless at the trip lets VS sit about
       150 mV above VR under 600 mV at slow, and holding VS lower costs tens of uA from the tank.
     - serious
     - The release is carried by the assist, from wherever the clamp leaves VS. The clamp only
       bounds the junction bias and the diode's current, and its tank current is counted.
     - release prints clamp_mv, tank_ua and junction_forward_mv. current at tt gives 9.22 uA
       at 220 mV and 13.84 uA at 600 mV on the extracted core.
   * - V2
     - A missing-crest trigger with one absolute time constant must wait more than a carrier
       period at fast, so 36 to 49 ns at slow.
     - serious
     - Events are sensed on both half-waves by sensors biased like the replica, so near the
       threshold the gap between events is about 4 ns and at 600 mV less. The fire timer waits
       for that gap (about 8 ns at fast and 15 ns at slow), not for a period.
     - release at slow, cut right after a crest and at the bench's phase (54.3 and 48.2 ns).
   * - V3
     - Averaging inside the comparator leaves a residue of the sawtooth, and a centred
       hysteresis raises the fast threshold.
     - serious
     - The sawtooth is filtered in front of the input pair and the hysteresis is on the falling
       side only.
     - threshold and threshold_mismatch at fast; release at slow.
   * - V4
     - The whole-circuit and threshold runs need 7,300 to 12,800 run-seconds, 61 to 107 minutes
       on 2 cores.
     - moderate
     - Benches run once each at each corner, and the threshold is bisected over settled steps.
     - .ci/run prints the wall and CPU time of each sign-off run. The 2-core run has not been
       made.

Review of the release design note
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - The R·C of rhigh and cap_cmim spreads 2.4 from fast to slow, so the note's fire timer
       put the slow release at 64.5 ns.
     - serious
     - The fire timer is current-charged from PB and waits only for the gap between events.
     - release at slow: 54.3 ns.
   * - W2
     - The trough sensor, an NMOS with body effect, was far weaker than the crest sensor, so
       between their onsets only crests fired and the trigger fired every period.
     - serious
     - Matched PMOS sensors biased like the replica, and arming needs a larger event than
       holding the fire node.
     - frame and pulse_width at 600 mV at fast print one COMP rise per burst. A sweep of
       steady carriers from 250 to 600 mV was run only at slow (300, 400 and 500 mV, release
       testbench), where it found the fault of the failure note "Release assist fired during the
       carrier" before the fix.
   * - W3
     - At the bench's phase the last effective event could be a crest 17 ns before the cut,
       hiding the worst phase.
     - moderate
     - The testbench cuts at an upward zero crossing and right after a crest, and takes the
       longer release.
     - release at every corner. Cuts at the trough and the downward zero crossing are not run.
   * - W4
     - Through the Q 4 tank the carrier decays over about 32 ns after the drive stops.
     - moderate
     - None in the release testbench, which drives RF from a 200 ohm source. The frame and
       pulse-width testbenches drive the coupled tank.
     - pulse_width at every corner and both carriers decodes with the margins it prints.
   * - W5
     - Without an assist at 220 mV the slow release would take about 108 ns.
     - serious
     - The replica-biased sensors arm the assist at 220 mV.
     - release at slow and 220 mV: 53.8 ns (single run on the extracted core).
   * - W6
     - Carriers from 250 to 500 mV at slow were left without an assist.
     - serious
     - As W5.
     - release at slow, 400 mV: 54.0 ns (single run on the extracted core).
   * - W7
     - The clamp and the sensors draw more from the tank at 600 mV than the note said.
     - moderate
     - Counted in the supply current.
     - release prints tank_ua; current at tt and 600 mV gives 13.84 uA.
   * - W8
     - Without averaging, the comparator's rising trip follows the sawtooth's peak and the
       threshold smears.
     - moderate
     - The inputs are filtered, and the threshold testbench counts a carrier only when ENV stays
       high over the last 200 ns.
     - threshold at every corner. The model's comparison with the transistors is not built
       (listed in signoff/pending).
   * - W9
     - Ripple moves the fire timer's trip and can add to small carriers' crests.
     - moderate
     - The sensors and their bias ride on VDD together, and the assist never acts unarmed.
     - ripple_idle at every corner with 100 and 200 mVpp, and ripple_frame at every corner.
   * - W10
     - The wells of the RF-side PMOS devices were not stated.
     - minor
     - The signal diode's well and the crest sensor's well each follow the higher of RF and the
       other terminal.
     - release and startup print the peak forward bias of the signal diode's junctions.
   * - W11
     - The note's event gaps were mis-stated.
     - minor
     - The note now gives the gaps of the built sensors.
     - none beyond release at fast.
   * - W12
     - Clamp and assist at the trip.
     - no fault
     - none
     - threshold_mismatch at every corner.
   * - W13
     - Assist current and recovery.
     - no fault
     - none
     - pulse_width at slow and 600 mV.

Review of the drawn core and of its revision
--------------------------------------------

The drawn core was read again at a design review, with its stopped runs traced iterate by
iterate, and the revision that followed was reviewed by one reviewer who had no part in it.
Their cases are D1 to D5 and E1 to E5. Figures in this table come from the sign-off run named
in the README's results section unless the row names a single run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - Whole-circuit runs stopped where one Newton attempt diverged at a fast edge, and a single
       passing run proved nothing, because roundoff decides the outcome.
     - serious
     - The pulse-width run at fast and 600 mV was traced (failure note "Pulse-width run stopped
       at COMP's rising edge"). COMP, closing the comparator's hysteresis loop through
       0.13 um devices and driving 0.13 um switches of the hold timer, left the rails first.
       Those devices are now 0.5 um long, and then so is the loop of the demodulator's decision
       latch, which the next trace put first. On a copy of the pulse-width deck cut at
       24.05 us the stops over 25 supply values went from 4 to 1 and then to 0. A crossing stop
       at the demodulator's ENV gate, a stacked node left charged, went from 1 to 0 of 25
       (failure note "Hold testbench stopped at the demodulator's ENV gate").
     - the supply sweeps in that note, and every whole-circuit run of the sign-off run
   * - D2
     - The sign-off runs used 203 CPU-minutes on the machine that measured them, and 386 on a
       slower one.
     - serious
     - No row, corner, carrier or seed is dropped and tolerances are unchanged. The supply
       current runs over four bits of the frame's duty, ripple_idle ends after a six-bit
       burst, the threshold search runs six transients unless it ends at a bracket edge, the
       start-up ramps run in two transients with steps fitted to each, the hold testbench runs
       with a 5 ns maximum step, and the frames end once their last bit is captured.
     - .ci/run prints the wall and CPU time of each sign-off run (159.5 CPU-minutes on commit
       b0a6c07, before the model testbench; 166.3, 189.7 and 175.7 on commits 0b41ee9, a39448e
       and cfb5f11, which carry it)
   * - D3
     - NB overshot to 2.34 times its final level after EN at fast, and COMP pulsed without
       carrier.
     - moderate
     - The kick, armed by a coupling capacitor and cut by a slow discharge, is replaced by a
       long, current-limited injector into NB that a copy of the core's current turns off
       (failure note "Bias overshot after EN").
     - startup prints nb_peak_ratio, held by the project's row startup_nb_peak (at most 1.2)
       at every corner (1.056, 1.035 and 1.031 at tt, slow and fast)
   * - D4
     - With a DC supply and EN low, nodes of the detector, comparator and latches were set only
       by leakage, and the operating point failed.
     - moderate
     - EN low now holds VS, VR and the release block's timers at VDD, the comparator's second
       stage at VDD (COMP rests high), the bias's sense and cut nodes and the demodulator's
       latches, register and start-up hold at a rail. The operating point of the whole
       receiver still needs ngspice's gmin stepping, which completes at every corner (failure
       notes "Operating point with EN low still needs gmin stepping" and the demodulator's).
     - current starts from a DC supply with EN low at every corner, and the project's row
       enable_decode holds the burst that follows
   * - D5
     - The README quoted a sign-off run that ended SIGNOFF FAIL.
     - minor
     - The README's figures come from the final run of .ci/run, named with its last line.
     - README
   * - E1
     - 150 CPU-minutes could not be reached with the frames fixed, and a slower 2-core machine
       would pass 120 minutes.
     - serious
     - The budget is 170 CPU-minutes on the machine that runs CI. The 2-core risk stands and
       is recorded here. With the model testbench the budget held on one of three runs of the
       same circuits, so it stands in signoff/pending (ci_cpu_budget).
     - .ci/run prints the CPU time
   * - E2
     - A kick armed only by leakage left the zero state a solution with EN strapped high on a
       1 ms ramp, and a hold timed from EN ended before the supply reached 95 % on a 1 us ramp.
     - serious
     - A five-threshold stack enabled by EN carries a few nA in every state and arms the
       start-up. The demodulator's hold is emptied by an NB copy, so it runs only once the
       bias does, and READY is latched only while ENV is low.
     - startup adds a DC supply with EN strapped high, and power_up ramps the whole receiver
       over 1 us with EN strapped high and counts DATA and CLK edges (row power_up_edges)
   * - E3
     - The release block's nodes were left to leakage while EN was low, and no testbench held
       the whole receiver to its off state.
     - serious
     - The release block gained an EN port. VS, VR and its timers go to VDD and the assist
       nodes to VSS while EN is low. The comparator gained an EN port and was redrawn. The
       detector's well switch was widened and redrawn, because its well, left to leakage while
       EN is low, needed 2 us to recover at slow (failure note "Signal diode's well left
       floating while EN is low").
     - current, at every corner, from a DC supply with EN low; signoff/core.toml for the
       redrawn cells
   * - E4
     - The first 'tool:' route let any uncured stop go to the pending list, checked once.
     - serious
     - A row may be listed as 'tool:' only where the short copy stops at no more than 3 of 25
       supply values, every completed value meets the row, and a row of the project's own runs
       the same testbench with the supply moved by 1e-4 relative in every CI run.
     - no row needed the route: every whole-circuit run of the sign-off run completed
   * - E5
     - Counting ENV from the end of the start-up timer hid the start-up pulses, and NB's peak had
       no limit.
     - serious
     - ripple_idle counts DATA and CLK from EN, and COMP and ENV from 2 us after EN, once VS and
       VR lie within 5 mV of rest at slow. NB's peak is held by startup_nb_peak.
     - ripple_idle and startup at every corner

Review after sign-off and of its revision
-----------------------------------------

The landed project was read again at a design review, with its CI run on a clean clone, the
pulse-width frame run past the specification's carrier range and at a crossing, and frames run
with trapezoidal integration beside gear. Its cases are F1 to F6. The revision that followed was
reviewed by one reviewer who had no part in it, with a two-pole model of the reader and tank, and
its cases are G1 to G5. The design note "Pulse-width timing" gives the relation that binds the
gap and the margins. Figures come from the sign-off run named in the README's results section
unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - COMP's shortest gap at slow and 600 mV was 105.0 ns against the fall timer's 102.8 ns, a
       700 mV carrier at slow lost every 80 % '1', and the 35 % '0' at slow and 600 mV kept only
       7.6 % of the bit from the decision point.
     - serious
     - The release block's sensors run at four times their current with a SENSE diode four times
       as wide, the fire inverter's threshold sits at mid-rail, and arming is held against a
       larger copy on a larger capacitor, so the assist fires about 10 ns sooner on a decaying
       carrier. The hold timer's resistors are 156 um for a slow end under 100 ns. C1:C2 is 10:9,
       the middle of the window. The gap and the margins are still short of their rows (see
       pending).
     - rows hold_time, pulse_gap, pulse_margin_one and pulse_margin_zero at every corner;
       pulse_width prints COMP's delays and stretch at every extreme pulse
   * - F2
     - The release at slow over 30 seeds had a mean of 59.2 ns and a sigma of 3.94 ns, with 14 of
       31 runs over 60 ns.
     - serious
     - Seed runs with one group of devices made larger at a time found no group that set the
       spread alone. It fell with the sensors' current, which sets how fast SENSE lets go after
       the last event (failure note "Release spread under mismatch"). The sensors run at four
       times their current.
     - row release_mismatch (30 seeds at slow, mean + 3 sigma)
   * - F3
     - Only TRIM code 01 had been simulated.
     - moderate
     - The threshold at every code and corner, and the bias current, supply current and release
       at every code at tt, are run by make characterise and recorded.
     - record "Characterisation"; the datasheet's tables by code
   * - F4
     - The sign-off runs took 189 CPU-minutes against 170.
     - moderate
     - See the failure note "Trapezoidal integration in the whole-receiver testbenches" for the
       supply sweeps of gear and trap, and the README for the CPU time of the final run.
     - .ci/run prints the CPU time
   * - F5
     - Every row is met on the schematic of four blocks, and the area is an estimate.
     - moderate
     - Not in this revision: the four blocks are drawn next, then the macro.
     - signoff/pending lists the undrawn cells
   * - F6
     - The pulse-width frame had never been run at the crossings.
     - minor
     - make crossings runs it at 220 and 600 mV at the four crossings.
     - record "Crossing corners"
   * - G1
     - The release figure is the wrong lever for the gap: the comparator's delay cancels, and most
       of the net lag is the event sensors firing until the decaying carrier is near 1.4·n·U_T,
       plus the fire delay.
     - serious
     - The lag was measured node by node on a falling envelope (note "Pulse-width timing"). The
       assist fired about 30 ns after the envelope passed the level that still holds QUIET. The
       changes above cut that to about 20 ns. The sensors' onset stays near 1.4·n·U_T, well below
       every threshold.
     - pulse_width prints the delays and stretch
   * - G2
     - The hold time's spread cannot be narrowed with the specification's devices.
     - serious
     - H is 100 ns and the fast end is 49.1 ns (hold testbench).
     - row hold_time; the hold seeds in the characterisation record
   * - G3
     - A 10 % margin cannot be reached with the channel's 83 ns of spread.
     - serious
     - The rows ask for 9 %. The window measured 17.5 % of the bit, so the centred margins are
       about 8.7 %, short of 9 % (see pending).
     - pulse_width margins at every corner
   * - G4
     - A 1 V carrier cannot decode at slow with the lag as it was.
     - serious
     - Stretch goal, run by make characterise.
     - record "Characterisation"
   * - G5
     - The seed runs, TRIM codes and 1 V frame would put the sign-off runs at 280 to 390
       CPU-minutes.
     - serious
     - CI runs only the release seeds at slow, on the figure that the release testbench prints.
       The hold seeds, the TRIM codes and the 1 V frame are make characterise.
     - .ci/run's printed CPU time

Review after the timing revision
--------------------------------

The landed project was read again at a design review, with its CI run on a clean clone, the
current testbench run at other corners and carriers, and the current split into its paths with
0 V sources on copies of that testbench. Its cases are H1 to H6. Case H7 came from a later
reading of the documents against runs of the present circuits. Figures come from the sign-off
run named in the README's results section unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - H1
     - The current grew with the carrier past the budget: 20.6 uA at tt and 27.7 uA at fast while
       decoding 600 mV, most of the rise in the event sensors through the SENSE diode.
     - serious
     - Each sensor reaches SENSE through a minimum-length NMOS at LIMIT, so its current stops at a
       few uA once its event is registered (failure notes "Sensor bound devices loaded SENSE" and
       "Bounded events left some parts unarmed"). The assist's switches hold VS with the full
       bound current while armed, so a firing now ends the arming within some tens of ns (failure note
       "Assist held VS down while it stayed armed"). Decoding 600 mV draws 14.15 uA at tt and
       22.83 uA at fast. clamp_ua is now the clamp device's own current, and the rise of
       the tank current is rf_rise_ua.
     - rows supply_current_corners and supply_current_600; the 1000 mV current in the record
       "Characterisation"
   * - H2
     - The assist's PMOS fire switch turned on from its source under a 1 V carrier.
     - serious
     - Both switches are NMOS, driven by active-high ARM and FIRE. They sit between VS and the
       bound device, not below it, because below it the bound device's gate capacitance threw NB
       down at every firing (failure note "Assist switches below the bound device threw NB
       down"). ARM's inverter has its threshold well above mid-rail (failure note "Assist disarmed
       before it fired at fast"). The arming levels on a slowly falling carrier are 115, 98 and
       151 mV at tt, slow and fast, against release levels of 102, 90 and 135 mV (single runs of
       a deck outside the project, schematic of the release block): 12 to 20 mV lower than before
       the bound, and closer to the release levels.
     - row assist_during_carrier; the 1000 mV release in the record "Characterisation"
   * - H3
     - The device stress under a large carrier was unknown.
     - moderate
     - The stress testbench prints the largest |Vgs|, |Vgd| and |Vds| of each device on the
       carrier nodes at fast, 600 and 1000 mV, against 1.65 V. Devices off those nodes are not
       read.
     - record "Characterisation"
   * - H4
     - The characterisation record was empty where it mattered.
     - moderate
     - One hold-timer seed at slow failed its operating point and emptied both corners (failure
       note "Hold-timer seeds lost to one operating point"). The pulse-width post counts lost
       bits and still prints what it can read. make crossings and make characterise were run on
       the circuit of this revision.
     - records "Characterisation" and "Crossing corners"
   * - H5
     - The sign-off runs take more than 170 CPU-minutes.
     - moderate
     - A third attempt, a looser truncation tolerance, cut the frame's CPU to about 0.8 but moved
       its timing figures by 1.2 ns, and with trtol doubled the short pulse-width copy stopped at
       25 of 25 supply values (failure note "Looser truncation tolerance in the whole-receiver
       testbenches"). The budget stays open with its figure.
     - .ci/run's printed CPU time
   * - H6
     - The four timing rows stood after three recorded attempts.
     - minor
     - No new attempt was asked. With the bounded sensors SENSE lets go sooner after a large carrier,
       and the decision point moved to 12:11: pulse_gap is 121.6 ns at slow, pulse_margin_one
       9.03 % at fast and 220 mV, pulse_margin_zero 9.16 % at slow and 600 mV and release_mismatch
       57.4 ns, so all four are met, each with little room.
     - rows pulse_gap, pulse_margin_one, pulse_margin_zero and release_mismatch
   * - H7
     - After the rail collapses with EN high, the bias settles slower at slow than the settling
       row.
     - moderate
     - The datasheet and README limit that row and the EN lead to a discharged macro.
     - none, no testbench collapses the rail
