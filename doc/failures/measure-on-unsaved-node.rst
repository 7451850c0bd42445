Carrier measure found no vector
===============================

``.meas tran carrier_peak_v max par('v(rf)-v(vdd)')`` failed in the frame testbench with "no such
vector as v(pa_00)".

Cause: ngspice turns par() into a hidden source whose node is not in the deck's ``.save``
list.

Fix: the decks save v(rf) and v(vdd) and take the carrier peak from their difference after
the run (``let`` and ``meas`` in the ``.control`` block, or two measures and a parameter in the
current testbench). A behavioural source that formed the difference in the netlist was tried
first and removed, since it adds an element to the circuit for a measure alone.
