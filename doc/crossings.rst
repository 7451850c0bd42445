Crossing corners
================

The sign-off corners move supply, temperature and passives in step with the transistors. The
crossings in ``crossings/ferdet.toml`` pull them apart. ss_cold_high is ss at 1.32 V and 0 C
and ff_hot_low is ff at 1.08 V and 70 C, each with its own corner's passives (wcs and bcs).
ss_passives_fast keeps the slow corner (ss, 1.08 V, 0 C) with bcs passives, and
ff_passives_slow keeps the fast corner (ff, 1.32 V, 70 C) with wcs passives. The crossings are
not part of CI. They are run by hand with ``make crossings``, which runs the shortest testbench
of each block and the whole-circuit frame at every crossing, one folder per run under
``build/crossings/``.

Results
-------

The detector pair and the comparator are simulated as their extracted layouts, every other
block as its schematic, as in the sign-off runs. Every figure with a limit was judged by the row
that ``signoff sim`` printed with it, and every one was met. Figures without a limit have no
row. No run stopped.

.. list-table::
   :header-rows: 1
   :widths: 9 33 10 12 12 12 12

   * - Testbench
     - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_passives_fast
     - ff_passives_slow
   * - hold
     - 40 ns glitches passed (edges)
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - hold
     - 120 ns pulses lost
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - hold
     - rejection edge, high and low (ns)
     - 
     - 100, 100
     - 50, 50
     - 60, 60
     - 90, 90
   * - release
     - release from 600 mV (ns)
     - at most 60
     - 49.6
     - 21.2
     - 36.1
     - 33.1
   * - release
     - zero-crossing and crest cut (ns)
     - 
     - 43.7, 49.6
     - 18.9, 21.2
     - 32.3, 36.1
     - 29.6, 33.1
   * - release
     - detector, zero and crest cut (ns)
     - 
     - 24.6, 30.0
     - 8.3, 10.1
     - 14.0, 16.8
     - 15.8, 19.5
   * - release
     - comparator, zero and crest cut (ns)
     - 
     - 19.1, 19.6
     - 10.6, 11.1
     - 18.3, 19.3
     - 13.8, 13.6
   * - release
     - VR − VS at rest (mV)
     - 
     - 47.2
     - 62.7
     - 47.6
     - 61.8
   * - release
     - VS − VR under 600 mV (mV)
     - 
     - 269
     - 222
     - 260
     - 229
   * - release
     - tank current under 600 mV, one detector (uA)
     - 
     - 8.23
     - 8.38
     - 8.42
     - 7.93
   * - release
     - peak junction forward bias (mV)
     - 
     - 198
     - 158
     - 187
     - 157
   * - threshold
     - carrier-peak threshold (mV)
     - 70 to 170
     - 101.5
     - 132.7
     - 106.4
     - 129.4
   * - startup
     - settle_us, worst case (us)
     - at most 10
     - 2.07
     - 1.20
     - 2.09
     - 1.54
   * - startup
     - after 1 us ramp, 1 ms ramp, EN (us)
     - 
     - 1.27, 0.15, 1.23
     - 0.57, 0.07, 0.67
     - 1.35, 0.03, 1.36
     - 0.82, 0.09, 0.88
   * - startup
     - 1 us ramp with a 600 mV carrier (us)
     - 
     - 2.07
     - 1.20
     - 2.09
     - 1.54
   * - startup
     - bias shift under 600 mV, NB and PB copies (%)
     - 
     - −1.04, −0.22
     - −1.18, −0.63
     - −1.02, −0.40
     - −1.46, −0.33
   * - startup
     - peak junction forward bias, carrier on the ramp (mV)
     - 
     - 311
     - 229
     - 309
     - 232
   * - demod
     - bits decoded of 19
     - no row
     - 19
     - 19
     - 19
     - 19
   * - demod
     - ENV passed to the logic after EN (us)
     - 
     - 0.31
     - 0.31
     - 0.39
     - 0.29
   * - demod
     - shortest DATA setup and hold against CLK (ns)
     - 
     - 199.7, 200.3
     - 199.7, 200.3
     - 199.5, 200.5
     - 199.8, 200.2
   * - frame
     - bits decoded, 220 and 600 mV
     - at least 32
     - 32, 32
     - 32, 32
     - 32, 32
     - 32, 32
   * - frame
     - COMP rises per burst, most, 220 and 600 mV
     - 
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - frame
     - shortest ENV high, 220 and 600 mV (ns)
     - 
     - 261.7, 335.4
     - 216.6, 298.4
     - 281.1, 340.1
     - 224.8, 299.2
   * - frame
     - shortest ENV low, 220 and 600 mV (ns)
     - 
     - 230.0, 157.4
     - 283.1, 196.1
     - 222.5, 157.3
     - 268.3, 196.8

Runs
----

The figures come from one run of each testbench at each crossing on 2026-12-22, made on the
circuits and layout of commit b8507f4, except the demodulator testbench, which was run again on
commit 24259e4 after the demodulator's start-up hold changed. The commands were

::

  signoff sim crossings/ferdet.toml BENCH --corner CROSSING -j 1 --out DIR

for BENCH in hold, release, threshold (with ``--samples 0``), startup, demod and frame, and
CROSSING in ss_cold_high, ff_hot_low, ss_passives_fast and ff_passives_slow, four at a time.
The frames at the crossings ran with the earlier start-up hold, which does not act once the
bias has settled.
``make crossings`` makes the same runs one after another into ``build/crossings/``.
