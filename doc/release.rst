Release after carrier loss
==========================

The detector must bring COMP low within 60 ns after a 600 mV carrier stops, at every corner.
This note sets the clamp, the release assist, the comparator's filter and hysteresis, and the
budget of each delay at the slow corner (ss, 1.08 V, 0 C). Figures marked "estimate" are hand
calculations from the kit's device figures at the corners. They are replaced by bench figures
once the circuit is built (release, threshold and current testbenches).

Why the sink alone cannot release
---------------------------------

Between crests VS falls at the sink slew r = I_S/C_S, and the sawtooth that this leaves on VS is
s = r·T, with T = 25 ns. The threshold at the fast corner bounds s, so r at slow is about 1.1 to
1.65 mV/ns. Under a 600 mV carrier VS sits well above VR. The diode's current rises one e-fold
for every n·U_T that VS is pulled down, so any clamp that leaves the trip alone lets VS settle
about 4.7·n·U_T above it, near VR + 150 to 190 mV at slow. From there the sink needs 100 to
170 ns to reach VR, so the release needs a second mechanism that acts only after the carrier
has gone.

Clamp
-----

The clamp bounds the junction bias of the signal diode and the excess current that a large
carrier drives through it. Its level is made from like devices at a ratioed current, so it
tracks the trip over temperature and process. A PMOS half unit of the replica's density, at a
tenth of the replica's current, gives a copy of VR. A PMOS diode below it at I_G sets the gate
of the clamp PMOS, whose source is VS. The clamp then carries

  I_C = I_G · (W_C / W_G) · exp((VS − VR) / (n·U_T))

which is set to 5 nA at VS = VR, one percent of the sink, so the trip is not moved. Against the
diode's excess current at 600 mV (3.2 uA at VR + 138 mV in the first cut at tt) the clamp
balances near VR + 170 mV and carries about 1.1 uA (estimate). That current comes from VDD
through the coil and is counted in the supply current at 600 mV.

Release assist
--------------

The assist is a bounded sink on VS (I_A from NB, about 8 uA at tt and 5 uA at slow) that is
switched on only when the carrier has been missing for longer than half a carrier period.

Carrier events are sensed on both half-waves, so the longest gap between events while a large
carrier is on is well under half a period. A PMOS from RF with its gate on VDD conducts on crests
above VDD + |V_tp|. An NMOS from RF with its gate on VDD conducts on troughs below VDD − V_tn.
Both currents are folded into one NMOS diode, whose mirror pulls a timing node QB to VSS at every
event. An rhigh resistor pulls QB back towards VDD, and an inverter at about 0.45·VDD fires the
assist once QB has risen for R1·C1·ln(1/0.55) = 0.6·R1·C1. A second mirror and a slower R2·C2
node arm the assist only after a large carrier, so it never acts at rest and stops by itself
some 40 to 60 ns after firing.

At 600 mV and the fast corner (|V_t| near 0.35 V, estimate) each event spans about 30 % of a
half-period, so the gap between events is about 7 ns. A carrier near 370 mV at fast gives gaps
of about 10 ns. The fire delay is set to 14 ns at fast. The R·C product of rhigh and cap_cmim
spreads by 2.0 from fast to slow (hold testbench, 49.9 and 101.5 ns against 72.7 ns at tt), so
the fire delay is 20 ns at tt and 28 ns at slow.

This trigger has one absolute time constant, which the plan warned against, but it waits for a
missing half-wave, not a missing period, so its slow delay is 28 ns rather than the 36 to 49 ns
of a crest-only trigger. It acts only on carriers large enough to fire the sensors (about 400
to 550 mV at slow and 350 mV at fast, estimate). Below that, VS sits close enough to VR for the
sink alone (about 50 to 80 ns at slow from a 220 mV carrier, estimate, where the specification
sets no release limit).

Comparator
----------

The 300 fF averaging capacitor on the first stage's output is removed. Both comparator inputs
pass through equal R_F·C_F low-pass filters of 6 ns at tt (4.2 ns at fast, 8.4 ns at slow). The
sawtooth residue after one pole is about 280/τ mV peak to peak at the fast trip, so about 67 mV
at fast. A falling-side hysteresis H of 25 mV (a current of about 0.3 of the tail switched into
the first stage while COMP is high) keeps COMP steady once the filtered mean of VS is more than
about 8 mV above VR. That raises the fast threshold by about 12 mV (1.5 mV of carrier per mV at
VS). The rising trip is not moved. The hysteresis cannot exceed the rest offset of about 50 mV
less a margin, because without the assist VS only falls back towards VR − n·U_T·ln 5.

The tail current is raised from 1 to 2 uA, so the first stage slews its output in about 8 ns at
tt and 12 ns at slow (estimate).

Slow-corner budget
------------------

For a cut right after a crest, the last event is the crest itself. At the bench's phase (the
carrier cut at an upward zero crossing) the last event is the trough, which ends about 4 ns
before the cut.

.. list-table::
   :header-rows: 1

   * - Step at slow
     - Cut right after a crest (ns)
     - Bench phase (ns)
   * - Fire delay after the last event
     - 28
     - 24
   * - Pull-down of VS from VR + 190 mV to VR − 25 mV at 5 uA on 250 fF
     - 11
     - 11
   * - Input filter (one τ on a falling ramp)
     - 8
     - 8
   * - Comparator, input crossing to COMP at VDD/2
     - 12
     - 12
   * - Release
     - 59
     - 55

The slow release is estimated at 55 to 59 ns, inside 60 ns with almost no margin. The margin
comes back from the fire delay if the events are wider (a lower sensor threshold) and from
the pull-down if I_A is raised. Raising the fire delay instead would keep the trigger quiet at
fast for smaller carriers, so the relation that binds is the 2.0 spread of R·C against the
7 to 10 ns gap between events at the fast corner.

The assist adds no current while the carrier is on. After each release it draws I_A through the
signal diode from VDD until the arming node expires, about 8 uA for 40 ns in each bit at tt, or
0.3 uA on average at 1 Mb/s.
