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
# C1:C2 of the demodulator, in capacitor units: a pulse reads as '1' above this share of the bit
DECISION_SHARE = 12 / 23
EXTREMES = ((1, 0.65), (1, 0.80), (0, 0.20), (0, 0.35))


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


def burst_edges(time, wave, level, case):
    """Fewest and most rising edges of the wave inside each bit of the frame, one bit after another."""
    rises = crossings(time, wave, level, True)
    counts = []
    for index in range(len(case.bits)):
        start = case.start_s + index * BIT_S
        counts.append(int(np.count_nonzero((rises >= start) & (rises < start + BIT_S))))
    return min(counts), max(counts)


@dataclass
class Pulse:
    start_s: float
    rise_s: float
    fall_s: float
    next_rise_s: float


def word_pulses(time, wave, level, case):
    """The whole pulses of the word bits, and the word bits that are lost.

    Returns ({bit index: Pulse}, [indices of lost bits]). A bit is lost unless the wave rises
    exactly once inside it, in its first half: its pulse is missing, swallowed by the pulse before
    it (a gap that the hold timer did not see), split in two, or turned over (ENV and COMP rise
    within a few hundred ns of the carrier at every corner, so a rise late in the bit is a pulse's
    end seen the wrong way round). A bit's pulse is whole when neither it nor the next bit is
    lost, so that its share and delays are read over one bit, never across a swallowed gap.
    """
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    last = case.word_first + case.word_count
    own = {}
    for index in range(case.word_first, min(last + 1, len(case.bits))):
        start = case.start_s + index * BIT_S
        inside = rises[(rises >= start) & (rises < start + BIT_S)]
        own[index] = inside[0] if len(inside) == 1 and inside[0] < start + BIT_S / 2 else None
    lost = [index for index in range(case.word_first, last) if own[index] is None]
    whole = {}
    for index in range(case.word_first, last):
        rise, next_rise = own[index], own.get(index + 1)
        if rise is None or next_rise is None:
            continue
        fall = falls[(falls > rise) & (falls < next_rise)]
        if len(fall):
            whole[index] = Pulse(case.start_s + index * BIT_S, rise, fall[0], next_rise)
    return whole, lost


def class_of(case, index):
    return case.bits[index], round(case.fractions[index], 3)


def check_extremes(case):
    """The frame must send every extreme class, or its figures would be missing for want of a case."""
    sent = {class_of(case, index) for index in range(case.word_first, case.word_first + case.word_count)}
    missing = [key for key in EXTREMES if key not in sent]
    if missing:
        raise WaveError(f"the frame holds no pulse of {missing}")


def extreme_pulses(pulses, case):
    """(class, Pulse) of the whole pulses whose sent fraction is one of the extremes, in word order."""
    for index, pulse in sorted(pulses.items()):
        if class_of(case, index) in EXTREMES:
            yield class_of(case, index), pulse


def read_shares(pulses, case):
    """Share of its bit that each whole pulse holds, high time over high plus the low time after it.

    Returns {(bit, fraction): worst share}, the lowest share of a '1' class and the highest of a '0'
    class, over the whole pulses of the word whose sent fraction is one of the extremes. A class
    whose every pulse is lost is absent.
    """
    worst = {}
    for key, pulse in extreme_pulses(pulses, case):
        share = (pulse.fall_s - pulse.rise_s) / (pulse.next_rise_s - pulse.rise_s)
        pick = min if key[0] == 1 else max
        worst[key] = pick(worst.get(key, share), share)
    return worst


def comp_delays(pulses, case):
    """COMP's rise and fall delays after the drive's edges, at the whole extreme pulses of the word.

    Returns {(bit, fraction): (rise_s, fall_s)} for the pulse of each class whose stretch (fall
    less rise delay) is worst for its decision: the longest for a '0', the shortest for a '1'. A
    class whose every pulse is lost is absent.
    """
    worst = {}
    for key, pulse in extreme_pulses(pulses, case):
        delays = (pulse.rise_s - pulse.start_s, pulse.fall_s - (pulse.start_s + key[1] * BIT_S))
        if key in worst:
            stretch, previous = delays[1] - delays[0], worst[key][1] - worst[key][0]
            if (stretch <= previous) if key[0] == 0 else (stretch >= previous):
                continue
        worst[key] = delays
    return worst


def delay_figures(delays):
    figures = {}
    for (bit, fraction), (rise, fall) in delays.items():
        name = f"{'one' if bit else 'zero'}_{round(fraction * 100)}"
        figures[f"comp_rise_delay_{name}_ns"] = rise * 1e9
        figures[f"comp_fall_delay_{name}_ns"] = fall * 1e9
        figures[f"comp_stretch_{name}_ns"] = (fall - rise) * 1e9
    return figures


def share_figures(shares):
    figures = {}
    for (bit, fraction), share in shares.items():
        name = f"{'one' if bit else 'zero'}_{round(fraction * 100)}"
        margin = share - DECISION_SHARE if bit else DECISION_SHARE - share
        figures[f"share_{name}_pct"] = share * 100
        figures[f"margin_{name}_pct"] = margin * 100
    return figures


def frame_figures(time, waves, case, level):
    bits_ok, rises, word = decode(time, waves, case, level)
    sent = int("".join(map(str, case.bits[case.word_first:case.word_first + case.word_count])), 2)
    end_s = case.start_s + len(case.bits) * BIT_S
    setup, hold = setup_hold(time, waves, rises, level)
    env_high, env_low = widths(time, waves["env"], level, case.start_s, end_s)
    comp_high, comp_low = widths(time, waves["comp"], level, case.start_s, end_s)
    comp_fewest, comp_most = burst_edges(time, waves["comp"], level, case)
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
        "comp_rises_per_burst_min": comp_fewest,
        "comp_rises_per_burst_max": comp_most,
    }


def pulse_figures(time, waves, case, level):
    """Lost bits, and the shares, margins and COMP delays of the pulses that are whole.

    A lost bit does not void the frame: its count is a figure (bits_ok fails the frame's row
    too), and every class with a whole pulse left still gives its worst share and delay.
    """
    check_extremes(case)
    env, env_lost = word_pulses(time, waves["env"], level, case)
    comp, comp_lost = word_pulses(time, waves["comp"], level, case)
    for name, lost in (("ENV", env_lost), ("COMP", comp_lost)):
        if lost:
            print(f"decode: {name} has no whole pulse in word bits {', '.join(map(str, lost))}", file=sys.stderr)
    shares, delays = read_shares(env, case), comp_delays(comp, case)
    for name, found in (("ENV", shares), ("COMP", delays)):
        missing = [key for key in EXTREMES if key not in found]
        if missing:
            print(f"decode: {name} has no whole pulse of {missing}, so their figures are not printed", file=sys.stderr)
    return {"bits_lost": len(env_lost), "comp_bits_lost": len(comp_lost), **share_figures(shares), **delay_figures(delays)}


def idle_figures(time, waves, case, level, output_start_s, inner_start_s=None):
    """Edges while no carrier is sent, printed only when the burst after it decodes.

    DATA and CLK count from output_start_s. COMP and ENV, inner nets, count from inner_start_s,
    once the detector has settled, and are left out when it is None.
    """
    bits_ok, rises, _ = decode(time, waves, case, level)
    figures = {"burst_bits_ok": bits_ok, "burst_clk_rises": len(rises)}
    if bits_ok == case.word_count and len(rises) == len(case.bits):
        quiet_end_s = case.start_s - 0.5e-6
        outputs = sum(count_edges(time, waves[name], level, output_start_s, quiet_end_s) for name in ("clk", "data"))
        inner = 0
        if inner_start_s is not None:
            inner = sum(count_edges(time, waves[name], level, inner_start_s, quiet_end_s) for name in ("comp", "env"))
            figures["inner_edges"] = inner
        figures["output_edges"] = outputs
        figures["false_edges"] = outputs + inner
    return figures


CASES = {"frame": "frame_random", "pulse_width": "pulse_width", "ripple_idle": "ripple_burst",
         "burst": "enable_burst", "power_up": "power_up_burst"}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=sorted(CASES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    # EN rises at 0.2 us in benches/receiver.inc. VS and VR settle within 5 mV of rest 1.95 us
    # after EN at slow, so COMP and ENV count from 2 us after EN
    parser.add_argument("--enable-rise", type=float, default=0.2e-6)
    parser.add_argument("--inner-start", type=float, default=2.2e-6)
    args = parser.parse_args(argv)
    try:
        if not np.isfinite(args.vdd) or not 0.5 < args.vdd < 2.0:
            raise WaveError("the supply voltage is not known (SIGNOFF_VDD)")
        case = read_case(ROOT / "tests" / "cases" / f"{CASES[args.kind]}.bits")
        time, waves = read_waves(Path(args.folder) / WAVES)
        level = args.vdd / 2
        if args.kind == "ripple_idle":
            figures = idle_figures(time, waves, case, level, args.enable_rise, args.inner_start)
        elif args.kind == "power_up":
            # EN is strapped to the supply, so DATA and CLK count from the start of the ramp
            figures = idle_figures(time, waves, case, level, 0.0)
        else:
            figures = frame_figures(time, waves, case, level)
            if args.kind == "pulse_width":
                figures.update(pulse_figures(time, waves, case, level))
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
