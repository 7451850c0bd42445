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
n·U_T in peak amplitude.

```
 VDD ──┬──────────────────────────────────────────────┐
 coil  │ tank and harvester (off chip)                 │
 RF ───┴──[signal PMOS diode, 2 half units]── VS ─┐    │
 VDD ─────[replica PMOS diode, 10 half units]─ VR ─┴─ comparator ── COMP ── hold timer ── ENV ── demodulator ── DATA, CLK
           (equal sinks, clamp, release assist)          (two-stage)          (two R·C timers,     (C1:C2 = 55:45,
                                                                               Schmitt triggers)     latch, register)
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
preamble.

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the sign-off run of
`.ci/run` on a clean clone (`signoff run signoff/ferdet.toml`, 1091 s wall and 7684 s of CPU
on 8 cores, SIGNOFF OPEN). Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs)
and fast (ff, 1.32 V, 70 C, passives bcs). Every run of every testbench completes at every
corner. The rows that miss are listed with their causes in `signoff/pending`.

| Row of the specification | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| frame decoded, 220 mV (bits) | 32 | 32 | 32 | 32 | met |
| frame decoded, 600 mV (bits) | 32 | 32 | 32 | 0 | missed at fast |
| no output edge, 100 mVpp ripple (edges) | 0 | 0 | 0 | 0 | met |
| no output edge, 200 mVpp ripple, stretch (edges) | 0 | 0 | 0 | 0 | met |
| frame under 100 mVpp ripple, 220 mV (bits) | 32 | 32 | 32 | 32 | met |
| carrier-peak threshold (mV) | 70 to 170 | 126.1 | 119.6 | 158.9 | met |
| threshold, mean ± 3 sigma of 30 seeds (mV) | 70 to 170 | 112.8 to 139.4 | 108.1 to 134.2 | 107.6 to 209.4 | missed at fast |
| pulse-width frame, 220 mV (bits) | 32 | 32 | 32 | 32 | met |
| pulse-width frame, 600 mV (bits) | 32 | 32 | 32 | 0 | missed at fast |
| hold timer, 40 ns glitches passed (edges) | 0 | 0 | 0 | 0 | met |
| hold timer, 120 ns pulses lost | 0 | 0 | 0 | 0 | met |
| release from a 600 mV carrier (ns) | at most 60 | 42.3 | 96.0 | 10.6 | missed at slow |
| supply current, 220 and 600 mV (uA) | at most 25 | 7.55, 13.29 | | | met |
| bias settling after power-up and EN (us) | at most 10 | 0.93 | 1.91 | 0.57 | met |
| model against transistor threshold | 10 mV | | | | not built |

At fast with a 600 mV carrier COMP toggles at the carrier through every burst and ENV never
rises, so no bit is received there. The fast release figure is the phase of that toggling,
not a release.

Further figures of the same run, for the datasheet:

| Figure | tt | slow | fast |
|---|---|---|---|
| VR − VS at rest (mV) | 53.5 | 46.8 | 66.4 |
| VS − VR with a 600 mV carrier (mV) | 138 | 192 | 47 |
| extra supply current while a 600 mV carrier is on (uA) | 3.2 | 2.5 | 7.5 |
| peak forward bias of the signal diode's junctions at 600 mV (mV) | 156 | 152 | 138 |
| hold timer rejection edge, either polarity, in 5 ns steps (ns) | 75 | 100 | 50 |
| hold timer edge delays, rise and fall (ns) | 72.7, 73.8 | 101.5, 102.8 | 49.9, 51.0 |
| hold timer current (uA) | 2.10 | 1.38 | 3.04 |
| bias block current (uA) | 0.40 | 0.25 | 0.74 |
| frame at 220 mV: shortest ENV high, ENV low, DATA hold, DATA setup (ns) | 164, 330, 165, 330 | 208, 241, 208, 241 | 148, 347, 148, 349 |

The supply current with EN high and no carrier is 4.43 uA at tt (current testbench). The
carrier peak that the channel delivers for a 220 mV setting measures 214.2 mV at RF at tt,
because the macro detunes the tank slightly. The demodulator's own testbench, which no row
uses and sign-off therefore does not run, decodes all 19 bits of its sequence of extreme
pulse widths at tt, slow and fast (`signoff sim signoff/ferdet.toml demod --corner CORNER`,
run by hand on this release). The hold testbench at the ff, 70 C, 1.08 V crossing, run by hand
(`signoff sim signoff/ferdet.toml hold --corner fast --at vdd=1.08`), rejects every 40 ns
glitch and passes every 120 ns pulse, with a rejection edge of 50 ns.

## Using it

The project needs these tools, which the chip machine image carries:

- `signoff`, the sign-off command. It runs the testbenches at every corner and judges each
  figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (OSDI models, loaded by `signoff`).
- Python 3 with NumPy and pytest, which `make test` and `make frame` install with pip when they
  are missing.

On a fresh machine, from the project's root:

```
make frame     # the 32-bit frame at the typical corner: decoded word, sent word and figures
make test      # the tests of the project's own measurement code
```

`make tables` sweeps the kit's lv devices into gm/ID tables and the PMOS diode's slope factor
(build/sizing). `make cases` and `make channel` rewrite the generated testbench inputs, which
are committed. `make signoff` runs the whole sign-off, as CI does.

## How the figures stay honest

`signoff` itself supplies the kit's models for each corner and the leaf cells' netlists, so a
testbench cannot run at another corner or on another circuit than the one that it reports.
The leaf cells in `circuits/` hold only sg13_lv MOS, rhigh, cap_cmim and the kit's cparasitic
wire loads, and no testbench places an ideal element in or between them. The figures of the
whole-circuit testbenches are read by `tools/decode.py` from the waves of the same run, and a
figure that counts absent events (false_edges) is printed only when that run also decoded a
carrier burst.

## Layout

```
circuits/     one subcircuit per block, and the top cell ferdet
benches/      testbench decks, the shared reader and tank model (channel.inc, from channel.py)
sizing/       gm/ID and slope-factor sweeps of the kit's devices
tests/cases/  frames written by make_frames.py
tools/        the decoder of DATA and CLK used by the frame testbenches
signoff/      the sign-off configuration, the locked limits and the pending list
doc/          design review and notes on design failures
```
