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

Every figure comes from the schematic, except the frame at ff_passives_slow (see Runs). A
figure with a limit was judged by the row that ``signoff sim`` printed with it, and "missed"
marks where that row was missed. Figures without a limit have no row and carry no verdict.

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
     - 40 ns glitches passed (glitches_passed, edges)
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - hold
     - 120 ns pulses lost (pulses_lost)
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - hold
     - rejection edge, high and low pulses, in 5 ns steps (ns)
     -
     - 100, 100
     - 50, 50
     - 60, 60
     - 90, 90
   * - release
     - release from a 600 mV carrier (release_ns, ns)
     - at most 60
     - 41.4
     - 25.3
     - 33.5
     - 36.0
   * - release
     - release after the zero-crossing and the crest cut (ns)
     -
     - 36.5, 41.4
     - 21.0, 25.3
     - 30.4, 33.5
     - 30.6, 36.0
   * - release
     - VS down to VR after the cut, zero-crossing and crest cut (ns)
     -
     - 19.8, 23.5
     - 8.1, 10.0
     - 12.0, 14.8
     - 15.2, 18.1
   * - release
     - comparator share, zero-crossing and crest cut (ns)
     -
     - 16.7, 17.9
     - 12.9, 15.3
     - 18.4, 18.7
     - 15.4, 17.9
   * - release
     - VR − VS at rest (offset_mv, mV)
     -
     - 47.2
     - 62.7
     - 47.6
     - 61.8
   * - release
     - VS − VR with the carrier on (clamp_mv, mV)
     -
     - 265.1
     - 217.8
     - 257.1
     - 225.0
   * - release
     - current from the tank (tank_ua, uA)
     -
     - 8.18
     - 8.28
     - 8.37
     - 7.87
   * - release
     - extra supply current with the carrier on (clamp_ua, uA)
     -
     - 7.55
     - 7.16
     - 7.57
     - 7.07
   * - release
     - peak forward bias of the signal diode's junctions (junction_forward_mv, mV)
     -
     - 182.8
     - 143.4
     - 172.5
     - 142.8
   * - threshold
     - carrier-peak threshold (carrier_mv, mV)
     - 70 to 170
     - 101.5
     - 127.8
     - 108.1
     - 109.7
   * - startup
     - bias settling, worst case (settle_us, us)
     - at most 10
     - 10.18, missed
     - 9.58
     - 9.73
     - 10.02, missed
   * - startup
     - settling, 1 us ramp with a 600 mV carrier (settle_carrier_us, us)
     -
     - 10.18
     - 9.58
     - 9.73
     - 10.02
   * - startup
     - settling after a 1 us ramp, a 1 ms ramp and EN (us)
     -
     - 1.27, 0.15, 1.23
     - 0.57, 0.07, 0.67
     - 1.35, 0.03, 1.36
     - 0.82, 0.09, 0.88
   * - startup
     - peak junction forward bias, carrier on the ramp (carrier_junction_forward_mv, mV)
     -
     - 299.2
     - 216.2
     - 296.6
     - 219.4
   * - demod
     - sequence bits decoded, of 19 (bits_ok)
     -
     - 19
     - 19
     - 19
     - 19
   * - demod
     - READY after EN (ready_after_en_us, us)
     -
     - 1.86
     - 0.36
     - 0.79
     - 0.83
   * - demod
     - DATA setup to CLK (setup_ns, ns)
     -
     - −650.1
     - 199.7
     - −650.1
     - −650.1
   * - demod
     - DATA hold from CLK (hold_ns, ns)
     -
     - 200.3
     - 200.3
     - 200.5
     - 200.2
   * - frame
     - frame decoded at 220 mV (bits_ok, bits)
     - at least 32
     - 32
     - 32
     - 32
     - 32
   * - frame
     - frame decoded at 600 mV (bits_ok, bits)
     - at least 32
     - 32
     - 32
     - 32
     - 32
   * - frame
     - most COMP rises in a burst, 220 and 600 mV (comp_rises_per_burst_max)
     -
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - frame
     - shortest ENV high time, 220 and 600 mV (env_high_min_ns, ns)
     -
     - 268.7, 333.3
     - 239.8, 304.8
     - 283.9, 333.7
     - 232.6, 307.8
   * - frame
     - shortest ENV low time, 220 and 600 mV (env_low_min_ns, ns)
     -
     - 184.9, 163.5
     - 258.1, 190.9
     - 210.1, 162.8
     - 264.4, 189.3

The frame rows decode and decode_typical are both printed at the crossings and agree. In the
startup testbench the carrier case sets settle_us at every crossing. Its last crossing of the
5 % band falls 0.5 to 1.1 us after the carrier stops at 30 us, and settle_carrier_us is timed
from 95 % of VDD at 20.95 us, so 9.05 us of it is the time the carrier stays on.

At ss_cold_high, ss_passives_fast and ff_passives_slow, DATA has no edge in bit 3 of the demod
testbench (its first edge after 3.25 us is at 4.90 us), so the bit-3 setup measure pairs that
edge with the CLK rise at 4.25 us and gives −650 ns. The other ten DATA edges give a setup of at
least 199.5 ns at every crossing.

Runs
----

The runs were made on 2026-12-22 from 05:26 to 05:57 UTC, one ngspice thread each and at most
three at a time, on a machine with 8 cores shared with other work. They took 30.5 minutes of
wall time (66.6 minutes summed over the 24 runs, each frame 11 to 12 minutes):

.. code-block:: sh

   signoff sim crossings/ferdet.toml hold --corner ss_cold_high -j 1 --out /tmp/crossings/hold_ss_cold_high
   signoff sim crossings/ferdet.toml hold --corner ff_hot_low -j 1 --out /tmp/crossings/hold_ff_hot_low
   signoff sim crossings/ferdet.toml hold --corner ss_passives_fast -j 1 --out /tmp/crossings/hold_ss_passives_fast
   signoff sim crossings/ferdet.toml hold --corner ff_passives_slow -j 1 --out /tmp/crossings/hold_ff_passives_slow
   signoff sim crossings/ferdet.toml release --corner ss_cold_high -j 1 --out /tmp/crossings/release_ss_cold_high
   signoff sim crossings/ferdet.toml release --corner ff_hot_low -j 1 --out /tmp/crossings/release_ff_hot_low
   signoff sim crossings/ferdet.toml release --corner ss_passives_fast -j 1 --out /tmp/crossings/release_ss_passives_fast
   signoff sim crossings/ferdet.toml release --corner ff_passives_slow -j 1 --out /tmp/crossings/release_ff_passives_slow
   signoff sim crossings/ferdet.toml threshold --corner ss_cold_high --samples 0 -j 1 --out /tmp/crossings/threshold_ss_cold_high
   signoff sim crossings/ferdet.toml threshold --corner ff_hot_low --samples 0 -j 1 --out /tmp/crossings/threshold_ff_hot_low
   signoff sim crossings/ferdet.toml threshold --corner ss_passives_fast --samples 0 -j 1 --out /tmp/crossings/threshold_ss_passives_fast
   signoff sim crossings/ferdet.toml threshold --corner ff_passives_slow --samples 0 -j 1 --out /tmp/crossings/threshold_ff_passives_slow
   signoff sim crossings/ferdet.toml startup --corner ss_cold_high -j 1 --out /tmp/crossings/startup_ss_cold_high
   signoff sim crossings/ferdet.toml startup --corner ff_hot_low -j 1 --out /tmp/crossings/startup_ff_hot_low
   signoff sim crossings/ferdet.toml startup --corner ss_passives_fast -j 1 --out /tmp/crossings/startup_ss_passives_fast
   signoff sim crossings/ferdet.toml startup --corner ff_passives_slow -j 1 --out /tmp/crossings/startup_ff_passives_slow
   signoff sim crossings/ferdet.toml demod --corner ss_cold_high -j 1 --out /tmp/crossings/demod_ss_cold_high
   signoff sim crossings/ferdet.toml demod --corner ff_hot_low -j 1 --out /tmp/crossings/demod_ff_hot_low
   signoff sim crossings/ferdet.toml demod --corner ss_passives_fast -j 1 --out /tmp/crossings/demod_ss_passives_fast
   signoff sim crossings/ferdet.toml demod --corner ff_passives_slow -j 1 --out /tmp/crossings/demod_ff_passives_slow
   signoff sim crossings/ferdet.toml frame --corner ss_cold_high -j 1 --out /tmp/crossings/frame_ss_cold_high
   signoff sim crossings/ferdet.toml frame --corner ff_hot_low -j 1 --out /tmp/crossings/frame_ff_hot_low
   signoff sim crossings/ferdet.toml frame --corner ss_passives_fast -j 1 --out /tmp/crossings/frame_ss_passives_fast
   signoff sim crossings/ferdet.toml frame --corner ff_passives_slow -j 1 --out /tmp/crossings/frame_ff_passives_slow

``make crossings`` runs the same lines in this order, with the folders under ``build/crossings/``.

Every ngspice run completed and every testbench printed its figures. The two startup runs that
missed their row exited with status 1, with these lines:

- ``row startup, missed on the schematic: 10.1815 us (at most 10) at ss_cold_high``
- ``row startup, missed on the schematic: 10.023 us (at most 10) at ff_passives_slow``

The schematics of ferdet_release and ferdet_comparator were edited while these runs were made,
and none of the versions that the runs read is the one now in ``circuits/``. The release and
threshold runs read one version of both cells. The startup runs and the frames at
ss_cold_high, ff_hot_low and ss_passives_fast read a later one, in which the release block's
subtracting NMOS has four fingers and the comparator's second stage is smaller. The frame at
ff_passives_slow started after layouts of ferdet_detector and ferdet_comparator were added to
``signoff/ferdet.toml``, so it read their extracted netlists from ``build/extracted/`` and a
release block whose crest sensor has its well on RF. signoff still labels that run "on the
schematic". The hold and demod runs read the bias, hold timer and demodulator as they are now.
