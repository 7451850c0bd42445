Whole-circuit decks ran their transient twice
=============================================

The frame, pulse-width and ripple testbenches took twice the time that a transient needs, and
two runs of one deck could end differently.

Cause: in batch mode ngspice runs the netlist's ``.tran`` and then runs it again for the
``run`` of the ``.control`` block that writes the waves.

Fix: those decks carry their ``tran`` inside the ``.control`` block only. The netlist's
``.meas`` lines still act on it.
