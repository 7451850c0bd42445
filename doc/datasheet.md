# ferdet datasheet

ferdet is a downlink receiver macro for the inductive telemetry radio of an implanted neural
recorder, in IHP SG13G2. It takes a 40 MHz carrier, keyed on and off with return-to-zero
pulse-width coding at 1 Mb/s, off the secondary tank and returns the data and a bit clock. It
draws 11.40 uA at the typical corner while it decodes a 220 mV carrier (transistors, sign-off
run of commit 83ec505), from a 1.2 V rail shared with digital logic, and it has no clocked
logic.

## Operation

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

The tank node RF rests at VDD through the coil, and the carrier swings about it. The signal
detector is a diode-connected PMOS from RF into the node VS, which carries a capacitor and a
current sink. The replica is the same circuit with its diode five times wider and its source on
VDD. At rest both diodes carry the sink current in weak inversion, so VR lies n·U_T·ln 5 above
VS. Supply ripple moves RF and VDD together and reaches both nodes alike. A carrier raises VS
until the charge that the diode passes near each crest equals the charge that the sink takes over
the cycle, and the comparator trips when VS passes VR, at a carrier peak near four times n·U_T.

A clamp bounds VS under large carriers, and after the carrier stops a release assist, fired by
sensors that see no more carrier crests, pulls VS below VR so that COMP falls within tens of ns.
The comparator's hysteresis acts on the falling side only, so it does not move the threshold.
The hold timer passes pulses of COMP longer than its hold time, set by R·C products, and rejects
shorter ones. Its output ENV rises at the start of every bit. The demodulator integrates a
current on C1 while ENV is high and on C2 while it is low, compares the two at the next rising
edge of ENV, and moves the decision to DATA at the following falling edge. CLK is ENV buffered.

EN low turns every current off and holds DATA and CLK low, with VS, VR and COMP at VDD. After EN
rises the demodulator passes ENV to its logic only once a copy of NB has emptied a capacitor and
ENV is low, so no CLK edge comes while the bias and the detector settle. TRIM1 and TRIM0 set the
bias current in four steps by shorting units of the bias resistor (14, 12, 10 and 8 units for
codes 00 to 11). Every figure of the electrical characteristics is taken at code 01, and the
section "TRIM codes" gives the figures that were simulated at the other codes.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with digital logic |
| RF | analog input | tank node, at VDD through the coil; carrier peak 0 to 600 mV |
| EN | input | high to receive; low turns every current off and holds DATA and CLK low |
| TRIM0, TRIM1 | input | bias current, code 01 nominal |
| DATA | output | bit n, updated at the falling edge of ENV within bit n+1 |
| CLK | output | rises at the start of every bit; a register on CLK captures DATA |

A frame starts with two preamble bits and ends with two trailer bits, because a bit is decided
at the next carrier rising edge. EN must rise at least the start-up time before the preamble.
The start-up time and the bias settling below hold for a power-up of a discharged macro. After
the rail collapses and returns while EN stays high, the bias can take longer to settle at slow,
and in a simulation outside the project's testbenches a burst sent 3.1 us after the rail's
return lost bits there. Every start-up testbench of the project starts from a discharged macro.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Carrier frequency | | 40 | | MHz |
| Data rate, return-to-zero pulse width | | 1 | | Mb/s |
| '1' carrier time, of the bit at the reader's drive | 65 | 75 | 80 | % |
| '0' carrier time, of the bit at the reader's drive | 20 | 25 | 35 | % |
| Carrier peak at RF for decoding | 220 | | 600 | mV |
| Supply ripple, 20 MHz square | | | 100 | mVpp |
| EN high before the preamble, power-up of a discharged macro | 3.1 | | | us |
| Load on DATA and CLK | | one kit standard-cell input | | |

The decoding range is the one that the frame testbenches cover. The carrier reaches RF through
the testbenches' reader and tank model: a series-tuned primary coupled by k = 0.02 to a 200 nH
secondary, with the tank loaded to Q 4, and the supply fed through 10 ohm and 1 nH.

## Electrical characteristics

Figures come from the sign-off run of `signoff/ferdet.toml` that `.ci/run` made on a clean
clone of commit 0b41ee9, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs)
and fast (ff, 1.32 V, 70 C, passives bcs). Typ is tt, and min and max are the extremes over the
three corners unless the conditions say otherwise. In the source column, *transistors* means a
testbench of the named blocks or of the whole receiver, with the detector and the comparator as
their extracted layouts and every other block as its schematic; *model* means the link model,
fed at each corner from the block runs of the model testbench in the same sign-off run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Carrier-peak threshold | carrier step, ENV high from 350 ns after it | 101.3 | 118.8 | 141.3 | mV | threshold, transistors |
| Threshold with mismatch | mean ± 3 sigma of 30 seeds, at each corner | 92.3 | | 151.8 | mV | threshold, transistors |
| Threshold predicted | same settling time | 104.2 | 121.7 | 142.8 | mV | model |
| Model less transistors | threshold, absolute | 1.6 | 2.9 | 3.0 | mV | model |
| Frame decoded | 32-bit frame at 220 and 600 mV, with and without 100 mVpp ripple at 220 mV | 32 | 32 | | bits | frame, ripple_frame, transistors |
| Extreme pulses decoded | 32-bit frame of every pair of '1' at 65 and 80 % and '0' at 20 and 35 %, 220 and 600 mV | 32 | 32 | | bits | pulse_width, transistors |
| Output edges without carrier | 20 us of 100 or 200 mVpp ripple | | 0 | 0 | edges | ripple_idle, transistors |
| Release after carrier loss | 600 mV carrier, COMP falling | 23.4 | 33.7 | 45.8 | ns | release, transistors, sign-off run of commit 83ec505 |
| Hold time | shortest pulse passed, either polarity, 5 ns steps | 50 | 75 | 100 | ns | hold, transistors |
| DATA setup to CLK, shortest ENV low | all frames | 103.8 | 126.6 | | ns | frame, pulse_width, transistors |
| DATA hold after CLK, shortest ENV high | all frames | 163.9 | 189.4 | | ns | frame, pulse_width, transistors |
| Supply current, decoding | frame duty, 220 / 600 mV | 7.16 / 9.31 | 11.40 / 14.15 | 19.49 / 22.83 | uA | current, transistors, sign-off run of commit 83ec505 (limit 25 uA, 15 uA at tt and 600 mV) |
| Supply current, EN low | | 0.002 | 0.020 | 0.38 | uA | current, transistors |
| Bias settling to 5 % | discharged macro: after power-up, after EN, and on a ramp with a 600 mV carrier | 1.10 | 1.49 | 3.06 | us | startup, transistors |
| NB peak after EN | over its final level | 1.031 | 1.056 | 1.056 | | startup, transistors |
| Replica rest offset VR − VS | no carrier | 46.8 | 53.1 | 63.3 | mV | model testbench, transistors |
| Slope factor n | from the rest offset | 1.235 | 1.276 | 1.330 | | model |
| Sawtooth k | I·T/(C_S·n·U_T) | 1.08 | 1.72 | 2.81 | | model |
| Comparator rising trip | VS − VR, DC, at VR's level | −8.5 | −0.3 | 0.2 | mV | model testbench, transistors |
| Comparator hysteresis | at VR's level | 17.4 | 20.7 | 35.4 | mV | model testbench, transistors |
| Comparator poles | two-pole fit, VS to the second stage | 3.85 | 5.85 | 13.2 | MHz | model |
| Noise at the comparator's decision | referred to VS − VR, 1 kHz to 10 GHz, estimate | 146 | 164 | 232 | uV rms | model |
| Bit-error probability | one carrier decision at 220 mV, estimate | | 10^−22505 | 10^−8017 | | model |
| Bit-error probability | as above, with 100 mVpp ripple, estimate | | 10^−22400 | 10^−7954 | | model |
| Junction forward bias, signal diode | 600 mV carrier | 133.6 | 165.2 | 165.2 | mV | release, transistors |
| Clamp current, the clamp device alone | 600 mV carrier | 3.38 | 3.57 | 3.61 | uA | release (clamp_ua), transistors, sign-off run of commit 83ec505 |
| Rise of the current drawn from RF, one detector and release block | 600 mV carrier | 4.57 | 5.60 | 6.51 | uA | release (rf_rise_ua), transistors, sign-off run of commit 83ec505 |

The mismatch row gives the lowest mean − 3 sigma (slow) and the highest mean + 3 sigma (fast).
The comparator figures are taken with VS and VR held by sources at VR's own rest level, which
lies 0.18 to 0.31 V below VDD. There the comparator trips 8.5 mV below VR at fast, so its rising
trip and hysteresis differ from those of the drawn comparator's own testbench, which holds its
inputs 0.3 V below VDD (hysteresis 21.0, 17.6 and 27.6 mV at tt, slow and fast). The noise and
bit-error figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in a transient, so the noise comes from `.noise` at rest. At 220 mV the margin is so
large against that noise that the probability is far below anything a test could see; near the
threshold it falls from 0.5 to below 1e-9 within 1.2 to 2.5 mV of carrier.

![threshold over corners](datasheet_threshold.png)

![bit-error probability](datasheet_bit_errors.png)

The pulse-width frame reads each extreme pulse as the share of the bit that ENV stays high. The
demodulator decides at 52.2 % (C1:C2 = 12:11 units), the middle of the window between the
longest 35 % '0' (600 mV, slow) and the shortest 65 % '1' (220 mV, fast), and every pulse lies on
its side of it at every corner, at least 9 % of the bit away (9.03 % and 9.16 % at those two
cases in the sign-off run of commit 83ec505; design note "Pulse-width timing"). The plot below
is from the earlier run that it names, with the 10:9 decision point.

![read share of the extreme pulses](datasheet_pulse_shares.png)

The supply current splits as below at tt, in the sign-off run of commit 0b41ee9, before the
release block and the demodulator changed. The bars of the blocks are their currents without
carrier, from the model testbench, which does not hold the demodulator, and together they come
to 4.65 uA. The rest of each bar is what the carrier adds: the signal diode's current into the
clamp and sinks, the event sensors, the release assist after each pulse, the comparator's second
stage while COMP is high, and switching.

![supply current by block](datasheet_current.png)

## Link model

The link model (`model/link.py`) predicts the threshold and the bit-error probability from
block figures that the model testbench (`python3 -m model.bench`, bench model of
`signoff/ferdet.toml`) measures at each corner in the same run:

- the rest levels of VS and VR, the capacitance at VS and the share of the carrier that couples
  onto it, and the detector pair's noise at rest;
- the signal diode's current against RF less VS, and the current that the sinks and the clamp
  take from VS, both as DC sweeps with VS held;
- the comparator's rising and falling trips with VS swept about VR, its transfer from VS to the
  second stage and its input-referred noise just below the rising trip, and the hold timer's
  delay;
- the residue of 100 mVpp, 20 MHz supply ripple between VS and VR without carrier, through the
  testbenches' reader and tank model;
- the transistor threshold, by the threshold testbench's own bisection.

The model integrates the charge balance of VS, C_S·dVS/dt = I_diode(V_RF − VS) − I_load(VS)
+ C_c·dV_RF/dt, through the carrier step of the threshold testbench, and passes VS − VR through
the comparator's two fitted poles. The carrier is detected when that view crosses the rising trip
before ENV must be high, 400 ns less the hold delay. For an exponential diode and a small
sawtooth the same balance gives the Bessel relation ln I0(A/(n·U_T)) = ln 5 + k/2 −
ln(k/(1 − e^−k)), with n from the rest offset and k = I_D·T/(C_S·n·U_T). That limit gives 104.5,
90.1 and 123.7 mV at tt, slow and fast, 11 to 18 mV below the transistors, because the diode is
not exponential at the crest and the crest does not pass its charge at one instant.

The bit-error probability of one carrier decision is Q(margin/sigma). The margin of a carrier
is the highest excess of the comparator's view over its rising trip in the periodic steady
state, and the margin at rest is the replica offset plus the rising trip; the two probabilities
are added. With ripple, each margin loses the largest excursion of the ripple residue through
the comparator's poles in its direction. Sigma integrates the noise densities of the detector
pair and of the comparator through the comparator's measured transfer.

At the crossing corners the model came within 1.2 to 2.5 mV of the transistors (record
"Crossing corners").

## Area

| Cell | Area (um²) | Source |
|---|---|---|
| ferdet_detector | 1888.6 | drawn, `signoff/core.toml` in the same `.ci/run` |
| ferdet_comparator | 595.3 | drawn, `signoff/core.toml` in the same `.ci/run` |
| ferdet_bias | 789 | estimate |
| ferdet_release | 3520 | estimate |
| ferdet_hold | 1929 | estimate |
| ferdet_demod | 3026 | estimate |
| macro, without top-level wiring | 11 750 | drawn and estimates |

The undrawn blocks are estimates, not layouts. Each is its device area (gates, capacitor plates
and resistor bodies, `python3 -m tools.area`) times 5.72, the ratio of drawn area to device
area of the two drawn cells (2483.9 um² against 434.5 um²). Capacitors make up more of the
undrawn blocks than of the drawn ones, and they pack denser, so the estimate is likely high.

![ferdet_detector](layout_detector.png)

![ferdet_comparator](layout_comparator.png)

The plots are written by `doc/plots.py` (`make plots`) from that sign-off run's folder, and the
layout pictures by `layout/snapshot.py` from the drawn GDS.
