"""Figures of the whole-circuit benches, read from the waves that a deck writes with wrdata.

Run by sign-off after a deck, as python3 -m tools.decode KIND, from the project's root with
SIGNOFF_DIR set to the run's folder. Prints "name = value" lines, and exits non-zero when the
waves are missing or cannot be read.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WAVES = "waves.txt"
COLUMNS = ("clk", "data", "env", "comp")
BIT_S = 1e-6


class WaveError(Exception):
    pass


@dataclass
class Case:
    start_s: float
    word_first: int
    word_count: int
    bits: list
    fractions: list


def read_case(path):
    header, bits, fractions = {}, [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            words = line[1:].split()
            if len(words) == 2 and words[0] in ("start_s", "word_first", "word_count"):
                header[words[0]] = float(words[1])
            continue
        bit, fraction = line.split()
        if bit not in ("0", "1"):
            raise WaveError(f"{path}: a bit must be 0 or 1, not {bit!r}")
        bits.append(int(bit))
        fractions.append(float(fraction))
    if set(header) != {"start_s", "word_first", "word_count"} or not bits:
        raise WaveError(f"{path} lacks its start, word or bits")
    return Case(header["start_s"], int(header["word_first"]), int(header["word_count"]), bits, fractions)


def read_waves(path, columns=COLUMNS):
    """wrdata writes a time column before every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(columns) or table.shape[0] < 10:
        raise WaveError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not {2 * len(columns)} columns of waves")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise WaveError(f"{path} is not a transient in time order")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, wave, level, rising):
    """Times at which the wave crosses the level in one direction, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def decode(time, waves, case, level):
    """Bit n of the frame is the DATA that the rising edge of CLK at the start of bit n + 2 captures."""
    end_s = case.start_s + (len(case.bits) + 1) * BIT_S
    rises = [edge for edge in crossings(time, waves["clk"], level, True) if case.start_s <= edge < end_s]
    correct, word = 0, 0
    for index in range(case.word_first, case.word_first + case.word_count):
        captured = 0
        if index + 2 < len(rises):
            captured = int(value_at(time, waves["data"], rises[index + 2]) > level)
            correct += captured == case.bits[index]
        word = word << 1 | captured
    return correct, rises, word


def setup_hold(time, waves, rises, level):
    """Shortest time from a DATA edge to the next CLK rising edge, and from a CLK rising edge to the next DATA edge."""
    changes = np.sort(np.concatenate([crossings(time, waves["data"], level, True), crossings(time, waves["data"], level, False)]))
    setup, hold = [], []
    for rise in rises:
        before = changes[changes < rise]
        after = changes[changes >= rise]
        if len(before):
            setup.append(rise - before[-1])
        if len(after):
            hold.append(after[0] - rise)
    return min(setup, default=float("nan")), min(hold, default=float("nan"))


def widths(time, wave, level, start_s, end_s):
    """Shortest high and low times of the pulses that lie wholly inside the window."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    rises, falls = rises[(rises >= start_s) & (rises <= end_s)], falls[(falls >= start_s) & (falls <= end_s)]
    high = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    low = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    return min(high, default=float("nan")), min(low, default=float("nan"))


def count_edges(time, wave, level, start_s, end_s):
    edges = np.concatenate([crossings(time, wave, level, True), crossings(time, wave, level, False)])
    return int(np.count_nonzero((edges >= start_s) & (edges < end_s)))


def frame_figures(time, waves, case, level):
    bits_ok, rises, word = decode(time, waves, case, level)
    sent = int("".join(map(str, case.bits[case.word_first:case.word_first + case.word_count])), 2)
    end_s = case.start_s + len(case.bits) * BIT_S
    setup, hold = setup_hold(time, waves, rises, level)
    env_high, env_low = widths(time, waves["env"], level, case.start_s, end_s)
    comp_high, comp_low = widths(time, waves["comp"], level, case.start_s, end_s)
    return {
        "bits_ok": bits_ok,
        "decoded_word": word,
        "sent_word": sent,
        "clk_rises": len(rises),
        "data_setup_ns": setup * 1e9,
        "data_hold_ns": hold * 1e9,
        "env_high_min_ns": env_high * 1e9,
        "env_low_min_ns": env_low * 1e9,
        "comp_high_min_ns": comp_high * 1e9,
        "comp_gap_min_ns": comp_low * 1e9,
    }


def idle_figures(time, waves, case, level, quiet_start_s):
    """Output edges while no carrier is sent, printed only when the burst after it decodes."""
    bits_ok, rises, _ = decode(time, waves, case, level)
    figures = {"burst_bits_ok": bits_ok, "burst_clk_rises": len(rises)}
    if bits_ok == case.word_count and len(rises) == len(case.bits):
        quiet_end_s = case.start_s - 0.5e-6
        figures["false_edges"] = sum(count_edges(time, waves[name], level, quiet_start_s, quiet_end_s) for name in ("clk", "data", "env"))
    return figures


CASES = {"frame": "frame_random", "pulse_width": "pulse_width", "ripple_idle": "ripple_burst"}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=sorted(CASES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--quiet-start", type=float, default=1e-6)
    args = parser.parse_args(argv)
    try:
        if not np.isfinite(args.vdd) or not 0.5 < args.vdd < 2.0:
            raise WaveError("the supply voltage is not known (SIGNOFF_VDD)")
        case = read_case(ROOT / "tests" / "cases" / f"{CASES[args.kind]}.bits")
        time, waves = read_waves(Path(args.folder) / WAVES)
        level = args.vdd / 2
        if args.kind == "ripple_idle":
            figures = idle_figures(time, waves, case, level, args.quiet_start)
        else:
            figures = frame_figures(time, waves, case, level)
    except WaveError as error:
        print(f"decode: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        if isinstance(value, float) and not np.isfinite(value):
            print(f"decode: {name} has no edge to measure in this run", file=sys.stderr)
        elif isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
