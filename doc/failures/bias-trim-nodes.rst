Bias trim taps shorted to the pins
==================================

The first bias drew 0.62 uA and its copies gave 198 and 168 nA at tt, code 01.

Cause: the taps of the resistor string were named trim1 and trim0. SPICE names are not case
sensitive, so they were the TRIM1 and TRIM0 ports and tied the string to the pins.

Fix: the taps are named tap1 and tap0.
