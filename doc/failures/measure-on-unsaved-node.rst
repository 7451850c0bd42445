Carrier measure found no vector
===============================

``.meas tran carrier_peak_v max par('v(rf)-v(vdd)')`` failed in the frame testbench with "no such
vector as v(pa_00)".

Cause: ngspice turns par() into a hidden source whose node is not in the deck's ``.save``
list.

Fix: the shared receiver include has a behavioural source rfdiff = v(rf) − v(vdd), which the
decks save and measure.
