Crossing corners
================

The sign-off corners move supply, temperature and passives in step with the transistors. The
crossings in ``crossings/ferdet.toml`` pull them apart. ss_cold_high is ss at 1.32 V and 0 C
and ff_hot_low is ff at 1.08 V and 70 C, each with its own corner's passives (wcs and bcs).
ss_passives_fast keeps the slow corner (ss, 1.08 V, 0 C) with bcs passives, and
ff_passives_slow keeps the fast corner (ff, 1.32 V, 70 C) with wcs passives. The crossings are
not part of CI. They are run by hand with ``make crossings``, which runs the shortest testbench
of each block, the whole-receiver current and power-up testbenches and the whole-circuit frame
at every crossing, one folder per run under ``build/crossings/``.

Results
-------

The detector pair and the comparator are simulated as their extracted layouts, every other
block as its schematic, as in the sign-off runs. Every figure with a limit was judged by the row
that ``signoff sim`` printed with it. Figures without a limit have no row. Every row was met.

The hold testbench at ff_passives_slow first stopped with 'Timestep too small' at 0.488 us on
commit 79ed5b4, and a copy of its deck cut at 0.6 us stopped at 1 of 25 supply values within
1.2e-4 of 1.32 V. Its trace put the demodulator's ENV gate first, whose stacked node was left
charged between two off devices (failure note "Hold testbench stopped at the demodulator's ENV
gate"). After that mend the cut copy completed at all 25 values, and the hold testbench at that
crossing, rerun on the mended circuit, passed no glitch and lost no pulse with a rejection edge
of 90 ns. Those three figures of the table come from that rerun.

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
     - 51.1
     - 22.2
     - 38.0
     - 34.1
   * - release
     - zero-crossing and crest cut (ns)
     - 
     - 45.5, 51.1
     - 19.8, 22.2
     - 34.4, 38.0
     - 30.6, 34.1
   * - release
     - detector, zero and crest cut (ns)
     - 
     - 24.6, 29.8
     - 8.3, 10.1
     - 14.1, 16.8
     - 15.8, 19.5
   * - release
     - comparator, zero and crest cut (ns)
     - 
     - 20.9, 21.3
     - 11.6, 12.1
     - 20.4, 21.2
     - 14.8, 14.6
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
     - 261
     - 216
     - 253
     - 223
   * - release
     - tank current under 600 mV, one detector (uA)
     - 
     - 7.89
     - 8.07
     - 8.10
     - 7.62
   * - release
     - peak junction forward bias (mV)
     - 
     - 159
     - 132
     - 147
     - 131
   * - threshold
     - carrier-peak threshold (mV)
     - 70 to 170
     - 103.75
     - 136.25
     - 108.75
     - 131.25
   * - startup
     - settle_us, worst case (us)
     - at most 10
     - 2.52
     - 1.48
     - 2.71
     - 1.21
   * - startup
     - after 1 us ramp, 1 ms ramp, EN (us)
     - 
     - 1.69, 0, 1.99
     - 0.47, 0, 0.75
     - 1.44, 0, 1.59
     - 0.83, 0, 1.21
   * - startup
     - 1 us ramp with a 600 mV carrier (us)
     - 
     - 2.52
     - 1.48
     - 2.71
     - 0.76
   * - startup
     - NB peak over its final level after EN
     - at most 1.2
     - 1.103
     - 1.007
     - 1.002
     - 1.170
   * - startup
     - NB peak over its final level, 1 us ramp
     - 
     - 1.097
     - 1.004
     - 1.001
     - 1.156
   * - startup
     - copy error at the DC operating point (%)
     - 
     - 9.5e-5
     - 2.5e-4
     - 9.3e-5
     - 2.1e-5
   * - startup
     - bias shift under 600 mV, NB and PB copies (%)
     - 
     - −1.01, −0.21
     - −1.06, −0.59
     - −0.99, −0.38
     - −1.27, −0.30
   * - startup
     - peak junction forward bias, carrier on the ramp (mV)
     - 
     - 293
     - 207
     - 292
     - 208
   * - demod
     - bits decoded of 19
     - no row
     - 19
     - 19
     - 19
     - 19
   * - demod
     - READY after EN (us)
     - 
     - 1.49
     - 0.93
     - 1.97
     - 0.91
   * - demod
     - first CLK rise, preamble from 3.25 us (us)
     - 
     - 3.25
     - 3.25
     - 3.25
     - 3.25
   * - demod
     - late ENV, hold waits and CLK stays low (1 when met)
     - no row
     - 1
     - 1
     - 1
     - 1
   * - demod
     - shortest DATA setup and hold against CLK (ns)
     - 
     - 199.7, 200.3
     - 199.7, 200.3
     - 199.5, 200.5
     - 199.8, 200.2
   * - current
     - supply current while decoding, 220 and 600 mV (uA)
     - at most 25
     - 7.78, 12.29
     - 13.80, 18.15
     - 8.26, 12.58
     - 13.59, 17.83
   * - current
     - supply current with EN low, and idle after EN (uA)
     - 
     - 0.003, 3.42
     - 0.331, 7.88
     - 0.002, 3.86
     - 0.383, 5.85
   * - current
     - bits decoded of 2 after EN rises
     - at least 2
     - 2
     - 2
     - 2
     - 2
   * - power_up
     - DATA and CLK edges before the first burst
     - at most 0
     - 0
     - 0
     - 0
     - 0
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
     - 261.9, 335.2
     - 215.5, 297.5
     - 280.6, 341.4
     - 222.9, 297.8
   * - frame
     - shortest ENV low, 220 and 600 mV (ns)
     - 
     - 230.5, 158.8
     - 284.6, 197.0
     - 220.9, 156.1
     - 271.0, 198.3

Link model
----------

The model testbench was run at each crossing on commit 0b41ee9 (the working files differed
from it in documents and one comment), with ``signoff sim
crossings/ferdet.toml model --corner CROSSING -j 1 --out build/crossings/model_CROSSING``, all
four at once. Its transistor threshold is the threshold testbench's own bisection, with the
600 ns steps that came after commit 79ed5b4, so it also renews the threshold at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Model (mV)
     - Transistors (mV)
     - Difference (mV)
     - log10 bit-error probability at 220 mV, model estimate
   * - ss_cold_high
     - 105.0
     - 103.75
     - 1.2
     - -22100
   * - ff_hot_low
     - 136.3
     - 138.75
     - 2.5
     - -8090
   * - ss_passives_fast
     - 111.1
     - 108.75
     - 2.3
     - -23230
   * - ff_passives_slow
     - 133.1
     - 131.25
     - 1.9
     - -12920

Runs
----

The figures come from one run of each testbench at each crossing on 2026-12-22 and 2026-12-23,
made on the circuits, testbenches and layout of commit 79ed5b4. The release, threshold, startup
and power_up runs and the current runs at ss_passives_fast and ff_passives_slow were made before
that commit was recorded, on files that differ from it in comments only. The commands were

::

  signoff sim crossings/ferdet.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH_CROSSING

for BENCH in hold, release, threshold (with ``--samples 0``), startup, demod, current, power_up
and frame (with ``--at carrier_mv=220,600``), and CROSSING in ss_cold_high, ff_hot_low,
ss_passives_fast and ff_passives_slow, two at a time. ``make crossings`` makes the same runs
one after another into ``build/crossings/``.

Three changes came after commit 79ed5b4 and were not run at the crossings, except the hold
testbench at ff_passives_slow named above: the ENV gate's hold device, the threshold search's
600 ns steps (700 ns before, which gave the same threshold at tt, slow and fast) and the start-up
testbench's carrier case cut from 14 to 10 us.
