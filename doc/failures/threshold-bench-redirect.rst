Threshold bisection compared nothing
====================================

The first threshold testbench wrote a file named after the right-hand side of each comparison,
and its bisection always moved the same way.

Cause: in ngspice's control language, ``let x = a > b`` redirects the output of ``let`` to a
file called b. Vectors made with ``let`` also belong to the plot that is current, so after each
``tran`` the loop variables were out of reach.

Fix: comparisons in ``let`` use ``gt``, and the loop returns to the ``const`` plot with
``setplot const`` before it reads or writes its variables.
