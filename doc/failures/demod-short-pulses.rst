Demodulator strobe and resets too short
=======================================

With delay cells of l=1u driving 2u cap_cmim squares, the latch strobe lasted 0.7 ns and
the reset pulses 0.55 ns, and C1 kept 30 mV after a reset.

Cause: too little delay in the edge-pulse cells.

Fix: starved inverters with l=3u, the PMOS four times the NMOS width so that rise and fall
match, into cap_cmim squares of 3u and 4.5u. The strobe is about 3.8 ns and the resets about
4.6 ns at tt, and a reset leaves about −4 mV.
