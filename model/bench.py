"""Model testbench: block simulations of one corner, the link model fed from them, and the transistor threshold.

Run by sign-off as python3 -m model.bench, from the project's root, once for each corner. It
simulates the blocks listed in the bench's cell key through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
in $SIGNOFF_DIR, writes parameters.json there, and prints "name = value" lines. It exits non-zero
when a simulation fails or a result cannot be read.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import link, parameters

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
THRESHOLD_DECK = ROOT / "benches" / "threshold.sp"
CHANNEL = ROOT / "benches" / "channel.inc"
RIPPLE_MVPP = 100
BLOCKS = ("bias", "detector", "release", "comparator", "hold")
CARRIER_MV = 220
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|is not a valid|undefined parameter|unable to", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def simulate(folder, name, body, fields=None):
    """Run one deck with the corner's header and cells; return the values that it printed."""
    for field, value in (fields or {}).items():
        body = body.replace(f"@{field}@", value if isinstance(value, str) else f"{value:.9g}")
    if re.search(r"@\w+@", body):
        raise BenchError(f"{name}: a field of the deck was left unfilled")
    title, rest = body.split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or failures:
        raise BenchError(f"{name}: ngspice failed ({'; '.join(failures[:2]) or f'exit code {done.returncode}'}), see {name}.log")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values


def table(path, columns):
    """Columns of a wrdata file with a header line, as arrays."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if data.shape[1] < columns or data.shape[0] < 2:
        raise BenchError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {columns} columns")
    return [data[:, index] for index in range(columns)]


def crossing(x, y, level, rising=True):
    """First x where y passes level, interpolated."""
    above = y > level if rising else y < level
    index = np.nonzero(above)[0]
    if len(index) == 0 or index[0] == 0:
        raise BenchError("a sweep never crossed its level, or started past it")
    i = index[0]
    return float(x[i - 1] + (x[i] - x[i - 1]) * (level - y[i - 1]) / (y[i] - y[i - 1]))


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return [values[name] for name in names]


def measure(folder, vdd, temp_c):
    """Every block simulation of the corner, as a parameter record."""
    record = {"vdd": vdd, "temp_c": temp_c}

    values = simulate(folder, "rest", (DECKS / "rest.sp").read_text())
    vs_rest, vr_rest, capacitance, coupling = need(values, "vs_rest", "vr_rest", "node_c", "coupling")
    noise_frequency, detector_noise = table(folder / "detector_noise.txt", 2)
    record.update(vs_rest=vs_rest, vr_rest=vr_rest, capacitance=capacitance, coupling=coupling)
    record["rest_current"] = dict(zip(BLOCKS, need(values, *(f"{block}_current" for block in BLOCKS))))

    fields = {"vdd": vdd, "vs_rest": vs_rest, "vr_rest": vr_rest, "rf_low": vdd - 0.3, "rf_high": vdd + 0.5,
              "rf_off": vdd - 0.5, "vs_low": vs_rest - 0.06, "vs_high": vs_rest + 0.35,
              "trip_low": vr_rest - 0.1, "trip_high": vr_rest + 0.01,
              "fall_high": vr_rest + 0.01, "fall_low": vr_rest - 0.1}
    simulate(folder, "forced", (DECKS / "forced.sp").read_text(), fields)
    source, net = table(folder / "diode.txt", 2)
    load_v, load_current = table(folder / "load.txt", 2)
    load_i = -load_current
    held = float(np.interp(vr_rest, load_v, load_i))
    record.update(diode_u=(source - vr_rest).tolist(), diode_i=(net + held).tolist(),
                  load_v=load_v.tolist(), load_i=load_i.tolist())
    sweep, comp, _, stage = table(folder / "rising.txt", 4)
    rising = crossing(sweep, comp, vdd / 2) - vr_rest
    down, comp_down = table(folder / "falling.txt", 2)
    falling = crossing(down, comp_down, vdd / 2, rising=False) - vr_rest
    record.update(rising=rising, falling=falling)

    # linear point for the transfer: Y at a quarter of the supply, below the regenerative flip
    vs_balance = crossing(sweep, stage, vdd / 4)
    fields = {"vs_balance": vs_balance, "vr_rest": vr_rest, "half": vdd / 2}
    values = simulate(folder, "balance", (DECKS / "balance.sp").read_text(), fields)
    (hold_delay,) = need(values, "hold_delay")
    frequency, gain_real, gain_imag = table(folder / "gain.txt", 3)
    comparator_frequency, comparator_noise = table(folder / "comparator_noise.txt", 2)
    if not np.allclose(comparator_frequency, noise_frequency):
        raise BenchError("the two noise runs were taken at different frequencies")
    record.update(hold_delay=hold_delay, gain_frequency=frequency.tolist(), gain_real=gain_real.tolist(),
                  gain_imag=gain_imag.tolist(), noise_frequency=noise_frequency.tolist(),
                  detector_noise=detector_noise.tolist(), comparator_noise=comparator_noise.tolist())

    fields = {"ripple_mvpp": RIPPLE_MVPP, "channel": str(CHANNEL)}
    simulate(folder, "ripple", (DECKS / "ripple.sp").read_text(), fields)
    times, vs, vr = table(folder / "ripple.txt", 3)
    record.update(ripple_mvpp=RIPPLE_MVPP, ripple_start=1e-6, ripple_time=times.tolist(),
                  ripple_difference=(vs - vr).tolist())

    values = simulate(folder, "threshold", THRESHOLD_DECK.read_text())
    (carrier_mv,) = need(values, "carrier_mv")
    record["transistor_threshold"] = carrier_mv * 1e-3
    return record


def report(model):
    """The figures, each named for where it comes from."""
    lines = [
        "# model_ and ber_: the link model fed from this corner's block runs, its noise an estimate",
        "# from .noise at rest; transistor_: the threshold testbench's bisection, run in this bench;",
        "# rest_current_: each block's supply current without carrier, transistors",
    ]
    figures = model.figures(CARRIER_MV * 1e-3)
    figures.update({f"rest_current_{block}_ua": current * 1e6 for block, current in model.rest_current.items()})
    for name, value in figures.items():
        if name == "ber_220mv":
            lines.append(f"{name} = {scientific(figures['model_log10_ber_220mv'])}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def scientific(log10):
    """A probability written from its log10, also where a double would underflow."""
    exponent = math.floor(log10)
    mantissa = 10 ** (log10 - exponent)
    if mantissa >= 9.995:
        mantissa, exponent = 1.0, exponent + 1
    return f"{mantissa:.2f}e{exponent:+d}"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"model bench: sign-off's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        record = measure(folder, vdd, temp_c)
        path = folder / "parameters.json"
        path.write_text(json.dumps(record))
        model = parameters.load(path)
        print(report(model))
    except (BenchError, parameters.ParameterError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
