# ferdet

ferdet is the downlink receiver macro of the inductive telemetry radio on an implanted
neural-recorder chip in IHP SG13G2. The reader keys a 40 MHz carrier with return-to-zero
pulse-width coding at 1 Mb/s (a '1' is carrier for 75 % of the bit, a '0' for 25 %). ferdet
takes the carrier off the secondary tank and returns the data and a bit clock from the 1.2 V
rail that it shares with the recorder's digital logic.

Its detector is a replica envelope detector. A second PMOS-diode detector sits on the supply at
the same bias current with a diode five times wider, so rail ripple is common mode and a fixed
offset of n·U_T·ln 5 lies between the comparator inputs. With n = 1.25 for the diode's half
unit (``make tables``) that is 52 mV at 27 C. The carrier trips the comparator near four times
n·U_T in peak amplitude. After the carrier stops, a release assist pulls the signal node below
the replica, so a pulse ends within tens of ns at every amplitude (design note "Release after
carrier loss).

```
 RF ──[signal PMOS diode, 2 half units]──── VS ──┬──────────┐
 VDD ─[replica PMOS diode, 10 half units]── VR ──┼────────┐ │
                                                 │        │ │
      clamp, carrier-event sensors, assist ──────┘    comparator (filtered inputs,
                                                      falling-side hysteresis)
                                                          │ COMP
      hold timer (two R·C timers, Schmitt triggers) ──────┘
          │ ENV
      demodulator (C1:C2 = 12:11, latch, register) ── DATA, CLK

 EN, TRIM[1:0] ── PTAT bias with start-up ── NB, PB to every block
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with digital logic |
| RF | analog input | tank node, at VDD through the coil, carrier peak 0 to 600 mV and beyond |
| EN | input | high to receive; low turns every current off and holds DATA and CLK low |
| TRIM0, TRIM1 | input | bias current in four steps, code 01 nominal; every figure below is at 01 |
| DATA | output | bit n, updated at the falling edge of ENV within bit n+1 |
| CLK | output | rises at the start of every bit; a register on CLK captures DATA |

A frame starts with a two-bit preamble and ends with two trailer bits, because a bit is decided
only at the next carrier rising edge. EN must rise at least the start-up time before the
preamble, a time that holds for a power-up of a discharged macro (datasheet, "Ports"). After the
rail collapses and returns while EN stays high, the bias can take longer to settle at slow. The
demodulator passes ENV to its logic only once the bias runs: a copy of NB empties a capacitor
that EN low holds at VDD, and READY then rises at the next time that ENV is low, so no CLK edge
comes while the bias and the detector settle. In the demodulator testbench (`signoff sim`,
schematic) READY rises 1.32 us after EN at tt, 2.42 us at slow and 0.71 us at fast. A carrier in
that time delays the first CLK edge.

While EN is low every node of the macro rests at a rail or on a diode, with VS, VR and COMP at
VDD and DATA and CLK low, so a testbench can start from a DC supply with EN low. The operating
point of that state still needs ngspice's gmin stepping, which completes at every corner (failure
note "Operating point with EN low still needs gmin stepping").

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 83ec505, with an empty
HOME. `signoff run signoff/ferdet.toml` took 1916 s wall and 14625 s user plus 44 s system CPU on
8 cores and ended `SIGNOFF PASS`, and `signoff run signoff/core.toml` took 69 s wall and 96 s
user plus 9 s system CPU and ended `SIGNOFF PASS`. That is 246 CPU-minutes, measured while the
characterisation ran at low priority on the same machine. The run of commit cbc996e, alone on
the machine and with the same circuits, took 13301 s user plus 40 s system CPU for ferdet and
98 s for core, 224 CPU-minutes, and stopped only in the model testbench at fast (failure note
"Model testbench's rising sweep started inside the hysteresis"). The budget of 170 CPU-minutes is
not held (signoff/pending). The detector and comparator are simulated as their extracted layouts, the
other blocks as schematics. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs)
and fast (ff, 1.32 V, 70 C, passives bcs). Every whole-circuit run completed at every corner. The
[datasheet](doc/datasheet.md) still gives most electrical characteristics from the sign-off run
of commit 0b41ee9, and names this run where it gives its figures.

| Row of the specification | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| frame decoded, 220 and 600 mV (bits) | 32 | 32, 32 | 32, 32 | 32, 32 | met |
| no output edge, 100 mVpp ripple (edges) | 0 | 0 | 0 | 0 | met |
| no output edge, 200 mVpp ripple, stretch (edges) | 0 | 0 | 0 | 0 | met |
| frame under 100 mVpp ripple, 220 mV (bits) | 32 | 32 | 32 | 32 | met |
| carrier-peak threshold (mV) | 70 to 170 | 118.8 | 101.3 | 143.8 | met |
| threshold, mean ± 3 sigma of 30 seeds (mV) | 70 to 170 | 108.0 to 129.2 | 91.3 to 110.7 | 131.6 to 155.4 | met |
| pulse-width frame, 220 and 600 mV (bits) | 32 | 32, 32 | 32, 32 | 32, 32 | met |
| hold timer, 40 ns glitches passed | 0 | 0 | 0 | 0 | met |
| hold timer, 120 ns pulses lost | 0 | 0 | 0 | 0 | met |
| release from a 600 mV carrier (ns) | at most 60 | 33.7 | 45.8 | 23.4 | met |
| supply current, 220 and 600 mV, extracted core (uA) | at most 25 | 11.40, 14.15 | | | met |
| bias settling after power-up, EN and a carrier on the ramp (us) | at most 10 | 2.76 | 4.79 | 1.85 | met |
| model against transistor threshold, difference (mV) | at most 10 | 3.2 | 3.7 | 0.1 | met |
| model bit-error probability at 220 mV, stretch | below 1e-9 | 0 | 0 | 0 | met |

The model rows come from the model testbench, which runs the threshold testbench's blocks at
each corner, feeds the link model (`model/link.py`) from them and runs the threshold bisection
for the comparison. Its bit-error figure is an estimate, because its noise comes from `.noise`
at rest, and it lies far below the range of a double, so `signoff` reads the printed value (for
example `ber_220mv = 2.63e-8017` at fast) as 0.

Rows of the project's own:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| enable_decode, bits of the burst after EN from a DC supply | at least 2 | 2 | 2 | 2 |
| power_up_edges, DATA and CLK edges before the burst on a 1 us ramp | 0 | 0 | 0 | 0 |
| startup_nb_peak, NB's peak over its final level after EN | at most 1.2 | 1.056 | 1.035 | 1.031 |
| supply_current_corners, 220 and 600 mV (uA) | at most 25 | 11.40, 14.15 | 7.16, 9.31 | 19.49, 22.83 |
| supply_current_600, 600 mV (uA) | at most 15 | 14.15 | | |
| assist_during_carrier, assist's current over its pull-down, 600 mV (%) | at most 1 | 0.095 | 0.119 | 0.071 |
| hold_time, rise and fall timers (ns) | 48 to 100 | 70.7, 71.8 | 98.3, 99.4 | 49.1, 50.1 |
| pulse_gap, COMP's shortest gap at 600 mV (ns) | at least 120 | 133.8 | 121.6 | 152.4 |
| pulse_margin_one, 220 and 600 mV (% of the bit) | at least 9 | 11.2, 19.5 | 13.1, 20.8 | 9.03, 17.7 |
| pulse_margin_zero, 220 and 600 mV (% of the bit) | at least 9 | 18.9, 10.5 | 16.7, 9.16 | 21.0, 12.3 |
| release_mismatch, mean + 3 sigma of 30 seeds (ns) | at most 60 | | 57.4 | |

The model testbench printed the bit-error estimates as values below the range of a double, which
signoff reads as 0. Each of the release block's event sensors reaches SENSE through a series
device that stops its current at a few uA once its event is registered, so the supply current no
longer grows with the carrier as it did (20.59 uA at tt and 27.69 uA at fast at 600 mV, `signoff
sim current` on commit 38baca4). The pulse-width frame reads every extreme pulse on the right
side of the 12:11 decision point, with the smallest margins given above (design note
"Pulse-width timing"). With EN low the macro draws
0.002, 0.021 and 0.40 uA at slow, tt and fast (current testbench, before EN rises). At fast most of that is the leakage of the
comparator's second-stage sink against its off-state pull-up.

Whole-circuit runs used to stop in ngspice ('Timestep too small') where one Newton attempt
diverged at a fast edge. Traces of the stopped runs put the first diverging node on COMP, whose
loop through the comparator's hysteresis ran through 0.13 um devices, and then on the
demodulator's decision latch. Those loops are now 0.5 um long. On a copy of the pulse-width deck
at fast and 600 mV cut at 24.05 us, the stops over 25 supply values within ±1.2e-4 fell from 4
to 1 and then to 0 (failure note "Pulse-width run stopped at COMP's rising edge").

On an earlier revision of the circuits, not repeated since, 30 seeds at tt (schematic, signoff
sim threshold) gave the threshold a sigma of 4.06 mV. Four times the area of the comparator's
input pair (w=10u l=4u) gave 3.67 mV, and four times the area of the detector's four sinks (w=4u
l=4u) 3.55 mV, so the input pair and the sinks each set about a quarter to a third of the
variance (each sigma is known to about 13 % from 30 samples), and the rest comes from the devices
left unchanged (diode units, clamp, sensors). The sink run also moved the nominal threshold by
8 mV, because the kit's NMOS threshold depends on finger width.

## Drawn core

The detector pair and the comparator are drawn by `layout/ferdet_core.py` (gdstk, with device
geometry from the PDK's KLayout PCells) and signed off in `signoff/core.toml`: DRC with no
error, LVS matched, capacitance-only extraction, and one row on each cell alone at tt, slow and
fast. The whole-circuit testbenches of `signoff/ferdet.toml` simulate these two extracted cells
with every other block as its schematic.

| Cell | Area (um²) | Wiring (fF) |
|---|---|---|
| ferdet_detector | 1888.6 | 76.4 |
| ferdet_comparator | 595.3 | 61.6 |

The areas are CELL.area_um2 of the sign-off run of `signoff/core.toml` in .ci/run, and the
wiring is the extracted capacitance of each cell (CELL.wiring_fF). The pictures are written from
the GDS by `layout/snapshot.py`.

![ferdet_detector](doc/layout_detector.png)

![ferdet_comparator](doc/layout_comparator.png)

The detector's twelve diode half units stand in one row, R R R S R R R R S R R R (S signal,
R replica), with a shorted dummy at each end and the signal units in wells of their own. The
four sinks are placed S R R S under them and the two node capacitors side by side. The
comparator's input pair and mirror loads are each drawn A B B A, and its two input filters as
mirror images.

## Using it

The project needs these tools, which the chip machine image carries:

- `signoff`, the sign-off command. It runs the testbenches at every corner and judges each
  figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (OSDI models, loaded by `signoff`).
- KLayout, with its Python module in `$PYTHON_EXE`, and gdstk, which `make layout` installs with
  pip when it is missing.
- Python 3 with NumPy and pytest, which `make test` and `make frame` install with pip when they
  are missing, and Matplotlib for `make plots`, which installs it the same way.

On a fresh machine, from the project's root:

```
make frame     # the 32-bit frame at the typical corner: decoded word, sent word and figures
make test      # the tests of the project's own measurement code
```

`make frame` draws the core first, because the frame simulates the extracted detector and
comparator. `make layout` writes the GDS of the drawn cells to build/gds. `make tables` sweeps
the kit's lv devices into gm/ID tables and the PMOS diode's slope factor (build/sizing). `make
cases` and `make channel` rewrite the generated testbench inputs, which are committed. `make
signoff` runs both sign-off configurations, as CI does, and `make crossings` runs each block's
testbench, the model testbench, the whole frame and the pulse-width frame at the four crossing
corners (see the record "Crossing corners" in doc/). `make characterise` runs the hold timer and
the pulse-width frame over fixed seeds, the threshold, currents and release at every TRIM code
(and the current at fast), the current, the release assist and the pulse-width frame at 1 V, and
the stress testbench at fast, and writes the record "Characterisation" in doc/ (about 105
CPU-minutes before the current at fast and at 1 V, the release at 1 V and the stress testbench
were added, not timed since). The stress testbench (`signoff sim characterisation/ferdet.toml
stress`) prints the largest |Vgs|, |Vgd| and |Vds| of every device on the carrier nodes, which
`tools/stress.py` finds in the detector's and release block's netlists. `make model` runs the
model testbench at every corner, and
`make plots RUN=folder COMMIT=hash` writes the datasheet's plots from a sign-off run's folder.
`python3 -m tools.area circuits/ferdet_hold.sp ferdet_hold` prints a block's device area.

## How the figures stay honest

`signoff` itself supplies the kit's models for each corner and the leaf cells' netlists, so a
testbench cannot run at another corner or on another circuit than the one that it reports.
The model testbench is a command that runs its own decks, but each of them includes the
header and netlist that `signoff` writes for that corner and run, and it runs the threshold
testbench's own deck for the transistor figure that it compares with.
The leaf cells in `circuits/` hold only sg13_lv MOS, rhigh, cap_cmim and the kit's cparasitic
wire loads, and no testbench places an ideal element in or between them. The figures of the
whole-circuit testbenches are read by `tools/decode.py` from the waves of the same run, and a
figure that counts absent events (false_edges) is printed only when that run also decoded a
carrier burst. ripple_idle counts DATA and CLK edges from the rise of EN, and COMP and ENV edges
from 2 us after EN, once VS and VR lie within 5 mV of rest at slow.

Rows of the project's own stand beside the specification's in `signoff/ferdet.toml`. Three
hold the start-up and the off state: enable_decode (the current testbench starts from a DC
supply with EN low and must decode the burst that follows, at every corner), power_up_edges (the
whole receiver on a 1 us supply ramp with EN strapped high gives no DATA or CLK edge before its
first burst, and decodes it) and startup_nb_peak (NB peaks at most 1.2 times its final level
after EN). Five hold the room in the pulse-width timing (design note "Pulse-width timing"):
hold_time (each of the hold timer's two delays within 48 to 100 ns), pulse_gap (COMP's shortest
gap in the pulse-width frame at 600 mV at least 120 ns, 1.2 times the hold time's slow end),
pulse_margin_one and pulse_margin_zero (the shortest 65 % '1' and the longest 35 % '0' at least
9 % of the bit from the decision point at 220 and 600 mV), and release_mismatch (the release at
slow over 30 fixed seeds, mean + 3 sigma at most 60 ns). Three hold the current at large
carriers: supply_current_corners (the current testbench at 220 and 600 mV at most 25 uA at every
corner), supply_current_600 (at most 15 uA at tt and 600 mV) and assist_during_carrier (the
release assist's current while a 600 mV carrier is on at most 1 % of its pull-down current after
the cut, read from the bound device's own drain current in the release testbench, which the
release block's schematic allows).

Three planted faults check that the sign-off catches slips: the hold timer with one timing
resistor at half its length (must fail hold_reject), the detector row drawn with one signal
unit lost (must fail LVS), and the replica written and drawn with four half units instead of
ten (must fail threshold, because VR then rests only n·U_T·ln 2 above VS). In the sign-off run
named above it failed threshold at slow with 61.25 mV. CI runs that fault on the threshold row
alone, so the model testbench was run on a patched copy of commit 0b41ee9 outside CI (`signoff
sim signoff/ferdet.toml model`). There the fault moved the model's threshold from 121.7, 104.2
and 142.8 mV to 73.6, 63.2 and 87.9 mV at tt, slow and fast, against 71.25, 61.25 and 88.75 mV
on the transistors, and the slope factor that the model reads from the rest offset, on the
premise of a 1:5 replica, fell to 0.54 to 0.59, below the physical bound of 1.

ferdet has no clocked logic: EN and TRIM are static pins, and the demodulator's few registers
are transistors inside its block. So the project has no logic testbench, logic fault or
OpenROAD flow.

## Layout of the project

```
circuits/     one subcircuit per block, and the top cell ferdet
layout/       the drawing script of the detector pair and comparator
benches/      testbench decks, the shared reader and tank model (channel.inc, from channel.py)
sizing/       gm/ID and slope-factor sweeps of the kit's devices
tests/        tests of the measurement code, frames written by make_frames.py, planted faults
tools/        the decoder of DATA and CLK used by the frame testbenches, the device-area estimate
model/        the link model, its testbench (python3 -m model.bench) and the decks that it runs
signoff/      the sign-off configurations, the locked limits and the pending list
crossings/    the configuration of the crossing corners, run by hand
characterisation/  the configuration of the seed and TRIM runs, run by make characterise
doc/          datasheet and its plot script, design notes on the release and the pulse-width
              timing, design review, crossings, characterisation, notes on design failures
```
