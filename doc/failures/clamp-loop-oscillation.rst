Clamp loop oscillated
=====================

The first VS clamp was an amplifier loop: an NMOS pair with a built-in offset compared VS with
VR, a second stage drove the gate of an NMOS shunt on VS, and a Miller capacitor set the pole.
At a 600 mV carrier in the release testbench (tt) it broke into a relaxation oscillation of
about 5 MHz. VS swung from the rail to 0 V and COMP toggled.

Cause: at the currents the budget allows, every high-impedance node of the loop sits in the
MHz range, and the second stage could only discharge the shunt gate with 100 nA. The shunt
stayed on long after VS had fallen, crushed VS, and the loop then overshot the other way.

Fix: no loop. The signal diode now rests near weak inversion with k near 2, which the
corrected sawtooth term allows, so the release slew is about 2.7 mV/ns. A wide PMOS on VS,
whose gate is a source follower of VR, clamps VS with no feedback, and a release assist driven
by the carrier's peaks adds a bounded sink while a large carrier is on. The note on the clamp's
leakage at the trip gives the sizes that followed.
