Looser truncation tolerance in the whole-receiver testbenches
=============================================================

Most of the sign-off runs' CPU time goes into the whole-receiver testbenches, whose time points
follow the 40 MHz carrier under gear's truncation-error control at reltol 1e-4. Doubling that
tolerance, through reltol or through trtol, cut the accepted time points of the typical frame by
17 % and its CPU time by about a fifth. It also moved three of the frame's timing figures by
1.2 ns, and with trtol doubled the short copy of the pulse-width testbench stopped at every supply
value of the sweep. The sign-off options are unchanged.

Evidence
--------

Every run is on commit 38baca4, with the detector and comparator extracted and every other block
as its schematic, on one thread a run. For each setting the options of [spice] in
signoff/ferdet.toml were changed for that run alone and never committed, and rshunt=1e12 was
kept in every one.

The typical frame was run with the sign-off's options and with each of the two candidates, all
three started together on the same machine so that they shared the same load:

::

   signoff sim signoff/ferdet.toml frame --corner tt --at carrier_mv=220 --samples 0 --out FOLDER

The CPU time is the user plus system time of that command (``/usr/bin/time``), which includes the
extraction of the two drawn cells and the decoder, because ngspice's log gives no CPU time here.
The time points are the data rows of the log, one for each accepted point. A fourth run with
reltol halved was made later beside the sweep, for its figures only, so its CPU time cannot be
compared with the others.

.. list-table::
   :header-rows: 1

   * - Figure
     - gear, reltol 1e-4
     - reltol 2e-4
     - reltol 1e-4, trtol 14
     - reltol 5e-5
   * - time points
     - 74543
     - 61814
     - 61806
     - 92165
   * - CPU (s)
     - 458.4
     - 368.7
     - 374.1
     - 536.9 (other load)
   * - bits_ok
     - 32
     - 32
     - 32
     - 32
   * - carrier_peak_mv
     - 214.65
     - 210.82
     - 210.82
     - 216.96
   * - data_setup_ns
     - 262.594
     - 263.781
     - 263.781
     - 261.798
   * - data_hold_ns
     - 237.562
     - 237.836
     - 237.838
     - 237.581
   * - env_high_min_ns
     - 237.372
     - 237.756
     - 237.755
     - 237.220
   * - env_low_min_ns
     - 262.545
     - 263.769
     - 263.769
     - 261.743
   * - comp_high_min_ns
     - 236.325
     - 236.714
     - 236.713
     - 236.178
   * - comp_gap_min_ns
     - 263.601
     - 264.835
     - 264.836
     - 262.797

The two candidates gave the same figures to within 0.002 ns and nearly the same time points,
so the truncation-error control sets the step here, not the Newton test. Against gear at reltol
1e-4 they lengthened the setup time, ENV's shortest low time and COMP's shortest gap by 1.2 ns,
and the shortest high times and the hold time by 0.3 to 0.4 ns. The carrier peak fell by 3.8 mV
because it is the highest sampled point, and longer steps sample the crest more coarsely.
Halving reltol moved the same three timing figures by 0.8 ns the other way. The present figures
therefore carry a truncation error of about that size. A candidate had to keep every bit and
move no figure by more than a few tenths of a ns, and both failed that test.

The candidate with trtol 14 was still swept for stops, because it keeps the Newton test at reltol
1e-4. The short copy of the pulse-width testbench at fast and 600 mV, cut at 24.05 us (failure
note "Pulse-width run stopped at COMP's rising edge"), was run at 25 supply values from 1.32 V x
(1 - 1.2e-4) to x (1 + 1.2e-4) in steps of 1e-5 relative, for gear and the candidate. The deck is
the one that the following command assembles, with its stop time at 24.05 us, its vdd parameter
set to each value and its options line changed:

::

   signoff sim signoff/ferdet.toml pulse_width --corner fast --at carrier_mv=600 --at vdd=1.3201 --samples 0

Each copy was run by ``ngspice -b`` with the run folder's .spiceinit beside it, three runs at a
time, with gear and candidate runs interleaved so that both saw the same load.

.. list-table::
   :header-rows: 1

   * - Options
     - Values run
     - Stops
     - Time points of a run
     - CPU of a run (s)
   * - gear, reltol 1e-4
     - 25
     - 0
     - 50459
     - 238 to 298, mean 261
   * - reltol 1e-4, trtol 14
     - 25
     - 25
     - 16323 to the stop
     - 70 to 93 to the stop

Every candidate run stopped at 10.0923 us with timestep 1.25e-21 on node sup2, 92 ns into the
burst that starts at 10 us, after exactly the same 16323 accepted points. At the last accepted
point COMP was high and ENV still low, so the step that diverged was on ENV's rising edge. The
stop does not move with the supply, so roundoff does not decide it as it did in the earlier
sweeps. With trtol 14 the step across that edge diverges every time. Gear completed all
25 values with the same 50459 points each, as it did on commit 6e7d9c4.

The same copy with reltol 2e-4 was run at three of the values only (x (1 - 1.2e-4), x 1 and
x (1 + 1.2e-4)), after the sweep and under another load. All three completed with 41641 points
each, against gear's 50459.

Outcome
-------

The attempt failed. Doubling the truncation tolerance cut the frame's CPU time to 0.80 of gear's
with reltol and 0.82 with trtol, but moved three timing figures by 1.2 ns. With trtol doubled the
pulse-width copy also stopped at 25 of 25 supply values, against none for gear. The sign-off
keeps ``method=gear reltol=1e-4`` and the CPU budget stays open (signoff/pending).
