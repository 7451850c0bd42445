Comparator tail carried more than planned
=========================================

The comparator's tail, drawn in the schematic as one w=20u l=2u device on NB, was meant to carry
about 2 uA. An operating point of the comparator alone at tt (bias and comparator, inputs at 0.95
and 0.90 V) gave 7.4 uA in the tail and 9.0 uA in the second stage's w=20u sink, 17 uA in all
with COMP high. The supply current testbench gave 17.3 uA at 220 mV and 22.5 uA at 600 mV at tt,
against 9.7 uA idle.

Cause: NB sits near 0.21 V at tt, deep in weak inversion, where the kit's NMOS threshold depends
on the finger width. A 20 um finger carries about 24 times a 2 um finger of the detector's sinks,
not ten times. Drawing the tail as four 5 um fingers gave a third less current per um again.

Fix: every NB copy in the comparator is built of 2 um fingers (tail ng=10, hysteresis sink ng=2,
second-stage sink ng=8), so each copies NB in the ratio of the detector's sinks. The supply
current testbench then gave 8.4 uA at 220 mV and 12.8 uA at 600 mV at tt, 5.4 uA idle (schematic,
with the sink at four fingers).
