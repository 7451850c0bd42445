# ferdet

ferdet is the downlink receiver macro of the inductive telemetry radio on an implanted
neural-recorder chip in IHP SG13G2. The reader keys a 40 MHz carrier with return-to-zero
pulse-width coding at 1 Mb/s (a '1' is carrier for 75 % of the bit, a '0' for 25 %). ferdet
takes the carrier off the secondary tank and returns the data and a bit clock from the 1.2 V
rail that it shares with the recorder's digital logic.

Its detector is a replica envelope detector. A second PMOS-diode detector sits on the supply at
the same bias current with a diode five times wider, so rail ripple is common mode and a fixed
offset of n·U_T·ln 5 lies between the comparator inputs. The carrier trips the comparator near
three times n·U_T in peak amplitude.

```
 VDD ──┬──────────────────────────────────────────────┐
 coil  │ tank and harvester (off chip)                 │
 RF ───┴──[signal PMOS diode, 2 half units]── VS ─┐    │
 VDD ─────[replica PMOS diode, 10 half units]─ VR ─┴─ comparator ── COMP ── hold timer ── ENV ── demodulator ── DATA, CLK
           (equal sinks, VS clamp from a follower of VR)  (two-stage)          (two R·C timers,     (C1:C2 = 55:45,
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

RESULTS_TABLE

## Using it

The project needs these tools, which the chip machine image carries:

- `signoff`, the sign-off command. It runs the testbenches at every corner and judges each
  figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (OSDI models, loaded by `signoff`).
- Python 3 with NumPy and pytest (`.ci/run` installs them with pip).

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
