Release after carrier loss
==========================

The detector must bring COMP low within 60 ns after a 600 mV carrier stops, at every corner.
This note sets the clamp, the release assist (block ferdet_release) and the comparator's filter
and hysteresis, and gives the release as detection plus pull-down plus comparator delay at the
slow corner (ss, 1.08 V, 0 C). Figures come from the release testbench on the schematic, which
cuts one carrier at an upward zero crossing (the bench phase) and a second one right after a
crest, and times COMP only when it stayed high over the last 200 ns of carrier.

Why the sink alone cannot release
---------------------------------

Between crests VS falls at the sink slew r = I_S/C_S, and the sawtooth that this leaves on VS is
s = r·T, with T = 25 ns. The threshold at the fast corner bounds s, so r at slow is about 1.1 to
1.65 mV/ns. Under a large carrier VS settles well above VR (245 mV at tt, 270 mV at slow and
215 mV at fast under 600 mV, and 90 mV at slow under 220 mV, single release testbench runs on the
schematic). From there
the sink needs over 100 ns to reach VR, so the release is carried by a mechanism that acts only
after the carrier has gone.

Clamp
-----

The clamp bounds the junction bias of the signal diode and the excess current that a large
carrier drives through it. Its level is made from like devices at a ratioed current, so it
tracks the trip over temperature and process. A PMOS half unit of the replica's density, at a
tenth of the replica's current, gives a copy of VR. A PMOS diode below it sets the gate of the
clamp PMOS, whose source is VS. The clamp then carries

  I_C = I_G · (W_C / W_G) · exp((VS − VR) / (n·U_T))

which is about 10 nA at VS = VR, two percent of the sink, so the trip is not moved. At 600 mV
the diode's crests are in strong inversion, so the clamp balances 215 to 270 mV above VR and
carries 3.4 to 3.6 uA while the carrier is on (release testbench, clamp_ua, the clamp device's
own current). The whole current that one detector and release block draw from the tank under the
carrier is tank_ua, and its rise over the rest current rf_rise_ua, which also holds the crest
sensor's share. Both are counted in the supply current.

Release assist
--------------

The assist is a sink of 20 uA at tt (from NB, so PTAT like the detector's sinks) switched
onto VS once the carrier has been missing for longer than the gap between its events, and only
after a carrier has armed it.

Carrier events are sensed on both half-waves by a matched PMOS pair biased like the replica.
The crest sensor runs from RF with its gate on a bias node BIAS, and the trough sensor from VDD
with its gate on RF coupled onto BIAS (100 fF and 1 Mohm). Each carries I_B at rest and one
e-fold more for every n·U_T of carrier, so events start at a few n·U_T of carrier at every corner,
well below the detection threshold, and every carrier able to lift VS arms the assist. A sink of
4·I_B takes the sensors' rest current, so only an event's excess reaches the mirrors.

Each sensor reaches SENSE through a minimum-length NMOS whose gate LIMIT is set by a PB copy
into copies of that device and of the SENSE diode. Once an event is registered, a sensor's
current stops at a few uA (7.4 uA at the crest of a 600 mV carrier at slow) instead of growing
with the carrier, and the series device takes the rest of RF's swing. Carriers near the
thresholds are not clipped, so the release and arming levels stay where they were.

Two timing nodes follow. Events pull QUIET low through a six-fold mirror against a PB copy of
about 0.8 uA, and once they stop QUIET recharges through its own device capacitance and two small
inverters raise FIRE. Events also pull ARMB low through a weaker mirror against a smaller PB
copy, so arming needs a larger event than holding QUIET, and an armed assist cannot fire between
the events of a steady carrier. ARM follows ARMB through an inverter whose threshold lies well
above mid-rail, because the bounded events hold ARMB only about 0.4 V down under a large carrier
at fast. Once the assist fires, a 2 uA PB copy switched by FIREB recharges ARMB and ends it within some
tens of ns. Without a firing, ARMB recharges on about 100 fF and disarms 100 to 200 ns after the
carrier. The assist never acts at rest, because no event has armed it.

The assist's two switches are NMOS devices driven by the active-high ARM and FIRE, between VS
and the bound device, whose source stays on VSS. The ARM switch is on top and passes VS only up
to VDD less a threshold, so neither switch depends on a gate at VDD while VS rises above VDD
under a large carrier. Placed below the bound device instead, the switches let its source rise
while the assist was off, and its gate capacitance threw NB down when it fired (failure note
"Assist switches below the bound device threw NB down").

Near the detection threshold an event spans about a third of a half-period, so the longest gap
between events is about 4 ns, and the fire delay (about 15 ns after the last event at slow, 8 ns
at fast) is longer than it at every corner.

Comparator
----------

The first stage's averaging capacitor is removed. Both inputs pass through equal rhigh resistors
(w=0.5u l=8u) into the input pair's gate capacitance, which takes the sawtooth down before the
pair. A falling-side hysteresis (a fifth of the tail switched onto the first stage's output
while COMP is high) keeps COMP steady on the residue of the sawtooth and leaves the rising trip,
and with it the threshold, alone. It measures 21, 18 and 28 mV at tt, slow and fast on the drawn
comparator (core configuration, comparator_hysteresis), well below the rest offset, so VS can
reach the falling trip without the assist. The tail (ten 2 um fingers, 2.5 uA at tt) and the
second stage's sink (eight fingers) are sized for the drawn cell's wiring. A single wide finger
of the kit's NMOS has a lower threshold than the 2 um units of the bias mirrors and carries more
than twice its share, so every NB copy in the comparator is built of 2 um fingers.

Slow-corner budget
------------------

Figures from the release testbench at slow on the extracted detector and comparator (the
sign-off run of .ci/run named in the README's results section):

.. list-table::
   :header-rows: 1

   * - At slow, 600 mV (ns)
     - Cut right after a crest
     - Bench phase
   * - Detector: cut to VS below VR (fire delay and pull-down)
     - 23.3
     - 20.8
   * - Comparator: VS below VR to COMP at VDD/2 (filter, hysteresis, two stages)
     - 22.5
     - 22.3
   * - Release
     - 45.8
     - 43.1

The same run gives 33.7 ns at tt and 23.4 ns at fast under 600 mV. Before the sensors were
bounded the release was 56.7 ns at slow (commit 0b41ee9) and then 53.1, 34.5 and 21.8 ns at slow,
tt and fast (commit e1453bc), so the bound gained 7.3 ns at slow and 0.8 ns at tt and lost 1.6 ns
at fast, where the assist now fires later after the arming inverter's higher threshold. Over 30
fixed seeds at slow the release is 57.4 ns mean + 3 sigma (row release_mismatch). The relation
that binds the release at slow is still the comparator's delay against its current: the drawn
cell's wiring added 13.6 ns at slow before the second stage and filters were resized (failure
note "Comparator slower once drawn"), and the output inverter and hysteresis switch, lengthened
to 0.5 um against the whole-circuit stops, added about 2.4 ns (failure note "Pulse-width run
stopped at COMP's rising edge").

Review and what changed after it
--------------------------------

The note first sent to review used a fire timer of one rhigh and cap_cmim and sensors that
conduct only above a threshold voltage of carrier, with a budget of 55 to 59 ns at slow from hand
figures. One reviewer who had no part in the note got only the specification and the note. The
findings, and what was done with each, are in the design review (section "Review of the release
design note"). The main ones changed the design:

- the R·C of rhigh and cap_cmim spreads 2.4 from fast to slow in the kit, not 2.0, which put the
  first budget at 64.5 ns;
- sensors with a threshold-voltage onset leave carriers from 250 to 500 mV without an assist at
  slow, where VS already sits at the clamp level. The first build confirmed it (156 ns at 300 mV
  and 176 ns at 400 mV at slow), and near 500 mV the weak events armed the assist without holding
  it off, so COMP stayed low through the carrier;
- the trough sensor was an NMOS with body effect, much weaker than the crest sensor.

The sensors are now biased like the replica, the timers are current-charged with arming stronger
than holding, and the release is measured at both cut phases.
