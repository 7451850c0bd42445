Trapezoidal integration in the whole-receiver testbenches
=========================================================

The sign-off runs took 166 to 190 CPU-minutes of .ci/run against the budget of 170, most of it in
the whole-receiver testbenches, whose time points follow the 40 MHz carrier. Run side by side under
the same load, ``method=trap`` (reltol 1e-4 kept) finished frames for about three quarters of
gear's CPU time with the same figures. A whole-circuit run that stops is one Newton attempt that
diverged at a fast edge, and whether it diverges is decided by roundoff, so the method is judged
by the count of stops over a supply sweep, not by one run.

Evidence
--------

The short copy that stopped before, the pulse-width testbench at fast and 600 mV cut at 24.05 us
(failure note "Pulse-width run stopped at COMP's rising edge"), was run on commit 6e7d9c4 at 25
supply values from 1.32 V x (1 - 1.2e-4) to x (1 + 1.2e-4) in steps of 1e-5 relative, once with
the sign-off's gear and once with ``.option method=trap`` after it, schematic of every block but
the detector and comparator, which were extracted.

.. list-table::
   :header-rows: 1

   * - Method
     - Values run
     - Stops
   * - gear
     - 25
     - 0
   * - trap
     - 23
     - 2

The trap runs at 1.32 V x (1 + 1e-5) and x (1 + 1.1e-4) stopped at 22.093 us and 5.092 us, each
with timestep 1.25e-21 on node sup2, the first 93 ns into the burst that starts at 22 us, which is
the signature of the diverged Newton attempts traced before. The trap runs at x (1 + 5e-5) and
x (1 + 6e-5) were ended unfinished, because the two stops already decided the count. Each
completed trap run took about two thirds of gear's time under the same load.

Outcome
-------

Trap stopped at more supply values than gear, so the whole-receiver testbenches keep gear and
the sign-off's options are unchanged. The CPU budget stays open (signoff/pending).
