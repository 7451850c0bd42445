Pulse-width timing
==================

The tightest path of the receiver is the gap of an 80 % '1' under a large carrier at the slow
corner. The reader drives 200 ns without carrier, and the hold timer must see COMP low for longer
than its fall timer, or the gap is swallowed and two bits merge. The same stretch moves every read
share, so it also sets the decision margins of the 35 % '0'.

The gap
-------

COMP's gap is the drive's 200 ns less the stretch of the burst before it, COMP's fall delay after
the drive's falling edge less its rise delay after the next rising edge. The pulse-width testbench
prints both delays and their difference for every extreme pulse (comp_rise_delay_*,
comp_fall_delay_* and comp_stretch_*).

The stretch has two parts. The channel's two envelope poles (the primary's 15.6 ns and the loaded
tank's 32.2 ns) stretch a burst by about 60.6 ns at 600 mV against the slow threshold of 101 mV.
The comparator's own delay, about 30 ns at slow, appears on both edges and cancels. What is left is
the receiver's lag, the time from the envelope's fall through the threshold to the release assist
pulling VS below VR.

The gap must pass the fall timer with room. With H the slow end of the hold time, the row
pulse_gap asks for a gap of at least 1.2·H at 600 mV at every corner. The hold time is an R·C
product of rhigh and cap_cmim, and its corners span 2.0 times (hold testbench: 49.1 to 99.4 ns),
so a fast end of at least 48 ns, which the 40 ns glitch row needs with room, puts H at 98 to
100 ns. The timing resistors are 156 um (312 squares) for a slow end of 99.4 ns, and H is 100 ns.
The gap must therefore be at least 120 ns, which leaves the receiver about 20 ns of lag at slow.

Where the lag goes
------------------

A short deck of the bias, detector, release block, comparator and hold timer on the reader and tank
model, six bits at slow and 600 mV, saved the nodes of the release block. On the landed circuit
(events sunk by 4·I_B with I_B near 60 nA at tt):

.. list-table::
   :header-rows: 1

   * - After the drive's falling edge, slow, 600 mV
     - ns
   * - envelope at RF below the threshold (101 mV)
     - 78
   * - envelope below the steady level that still holds QUIET (73 mV)
     - 88
   * - QUIET at its inverter's threshold, assist fired
     - 118
   * - VS below VR
     - 120
   * - COMP below VDD/2
     - 153

So about 30 ns passed between the envelope falling below the level that holds QUIET and the
assist firing. Near that level the events still pull QUIET almost as hard as its pull-up, so QUIET
rises slowly, and after a large carrier the SENSE node and the trough sensor's gate take tens of
ns to settle.

The relation that binds
-----------------------

The assist may only fire on a carrier that is falling, never on one that stays above the
threshold. Two levels of the release block decide it, both measured on a carrier that decays
slowly (100 mV/us, from a 200 ohm source):

- the release level, the amplitude below which events no longer hold QUIET, so the assist fires
  if it is armed;
- the arming level, the amplitude below which events no longer keep ARMB low, so the assist
  disarms 100 to 200 ns later.

A steady carrier above the release level holds QUIET, and one below the arming level cannot arm
the assist. So a steady carrier never fires it as long as the arming level lies above the release
level. Every change that made the release follow a falling envelope sooner also raised the release
level, by about as much as it gained. With the events sunk harder, the release level passes the
slow corner's threshold (101 mV) after a few ns of gain, and at fast it passes the arming level.
Under mismatch both levels spread widely at fast (30 seeds of the first cut and 16 of the final
circuit below: release level sigma about 13 mV, arming level sigma 28 to 53 mV), because both
mirror the minimum-length SENSE diode. The sensors' own onset, where one sensor's crest current
passes the sink (about 1.4·n·U_T), lies well below every threshold in each design below.

The arming level must also stay below 220 mV at every corner, so that the assist acts on the
specification's smallest carrier, and this bounds how hard the events can be sunk.

Attempts on the gap
-------------------

Figures from the short deck above at slow and 600 mV (gap), from the slowly decaying carrier
(levels, nominal), and from the release testbench at slow (release), all schematic with the
detector and comparator extracted. Only the third design was built.

.. list-table::
   :header-rows: 1

   * - Design
     - Gap (ns)
     - Release level slow, tt, fast (mV)
     - Arming level slow, tt, fast (mV)
     - Release (ns)
   * - landed circuit
     - 104.4
     - 73, 90, 127
     - 106, 121, 155
     - 56.7
   * - 1: events sunk by 6 to 12·I_B
     - 122 to 144
     - 102 to 147 at slow
     - at or above the release level
     - 53 to 58
   * - 2: sensors at 2·I_B, SENSE diode twice as wide, fire inverter at mid-rail, TROUGH on 33 ns
     - 112.0
     - 79, 92, 127
     - 81, 95, 124
     - 55.5
   * - 3: sensors at 4·I_B, SENSE diode four times as wide, arming against a 0.6 uA copy on 100 fF
     - 113.6
     - 92, 107, 150
     - 115, 135, 180
     - 53.1
   * - 3 with events sunk by 5·I_B
     - 121.7
     - 107, 125, 177
     - 160, 170, 207
     - 52.9

Design 1 passes the gap, but its release level lies above the slow threshold, so an armed carrier
between the two would be released while it is still present. Design 3 with the events sunk by
5·I_B passes too, but over 16 seeds at fast its arming level fell below its release level in some
parts (the difference ranged from −15 to +90 mV) and lay above 220 mV in others. Design 3 was the
circuit until the current was bounded: in the pulse-width frame (signoff sim, schematic with the
detector and comparator extracted) its gap is 113.3 ns at slow and 600 mV against 105.0 ns before, 134.2 ns at tt and
154.4 ns at fast. The row pulse_gap stayed open at slow with that figure.

Design 4 is the circuit since the current at large carriers was bounded. Each sensor reaches
SENSE through a series NMOS that stops its current at a few uA, the assist's switches are NMOS
devices driven by ARM and FIRE, ARM's inverter has its threshold well above mid-rail, and a firing
ends the arming within some tens of ns (design note "Release after carrier loss"). The bounded sensors
let SENSE go sooner after a large carrier, so the lag at slow and 600 mV fell. Its levels were
measured with ARM's own switch at VDD/2 on the same slowly falling carrier, and the landed
circuit's with ARMB at VDD/2, because its PMOS switch had no threshold of its own (single runs of a
deck outside the project, schematic of the release block):

.. list-table::
   :header-rows: 1

   * - Design
     - Gap (ns)
     - Release level slow, tt, fast (mV)
     - Arming level slow, tt, fast (mV)
     - Release (ns)
   * - 3, measured this way
     - 113.3
     - 90, 102, 137
     - 115, 135, 177
     - 53.1
   * - 4: sensors bounded, NMOS switches, arming ended by the firing
     - 121.6
     - 90, 102, 135
     - 98, 115, 151
     - 45.8

The arming levels of design 4 lie 12 to 20 mV lower than those of design 3, and 8 to 16 mV above
the release levels, against 25 to 40 mV before. The arm mirror was made a quarter wider so that
every one of 30 seeds at slow still arms under a 600 mV carrier (failure note "Bounded events left
some parts unarmed"), and that lowered the arming levels. A mirror half again as wide put the
arming level at slow within 1 mV of the release level, so it was not used.

Decision margins
----------------

The decision point lies between the shortest 65 % '1', read at fast and 220 mV where the channel
shortens a burst, and the longest 35 % '0', read at slow and 600 mV where it lengthens one. Their
read shares with design 3 were 61.4 % and 43.9 %, a window of 17.5 % of the bit against the 18 %
that two margins of 9 % need, and C1:C2 was 10:9 (52.6 %), which left both margins near 8.7 %.
With design 4 they were 61.2 % and 43.0 % (copies of the sign-off decks of the pulse-width
testbench at fast and 220 mV and at slow and 600 mV, run with ngspice), a window of 18.2 %, so
C1:C2 is now 12:11 (52.2 %), the middle of it. Each design above moved the window by the lag that it cut at slow and
600 mV, less what it shortened the 65 % '1' at fast and 220 mV. In full pulse-width frames the
window was 17.2 % on the landed circuit (61.8 % and 44.6 %), 17.7 % with design 2 (61.8 % and
44.1 %) and 17.5 % with design 3.
