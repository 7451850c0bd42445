#!/usr/bin/env python3
"""Writes the reader's envelope for each whole-circuit bench, and the bits that it carries."""

from pathlib import Path

HERE = Path(__file__).parent
BIT_S = 1e-6
EDGE_S = 2e-9
FRAME_START_S = 3e-6
PREAMBLE = [(1, 0.75), (0, 0.25)]
TRAILER = [(0, 0.25), (0, 0.25)]
NOMINAL = {1: 0.75, 0: 0.25}
EXTREMES = [(1, 0.65), (1, 0.80), (0, 0.20), (0, 0.35)]


def prbs7(count, state=0b1010011):
    """x^7 + x^6 + 1, taken from the low bit."""
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def de_bruijn_pairs(symbols):
    """A sequence of len(symbols)**2 + 1 symbols holding every ordered pair once."""
    count = len(symbols)
    sequence, used, current = [0], set(), 0
    while len(used) < count * count:
        for following in reversed(range(count)):
            if (current, following) not in used:
                used.add((current, following))
                sequence.append(following)
                current = following
                break
        else:
            raise RuntimeError("no unused pair left from this symbol")
    return [symbols[index] for index in sequence]


def envelope(pulses, start_s):
    """PWL points of a 0/1 envelope: carrier from the start of each bit for its high fraction."""
    points = [(0.0, 0.0)]
    for index, (_, fraction) in enumerate(pulses):
        rise = start_s + index * BIT_S
        fall = rise + fraction * BIT_S
        points += [(rise, 0.0), (rise + EDGE_S, 1.0), (fall, 1.0), (fall + EDGE_S, 0.0)]
    return points


def write_case(name, pulses, start_s, word_first, word_count, about):
    points = envelope(pulses, start_s)
    body = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    end_s = start_s + len(pulses) * BIT_S
    (HERE / f"{name}.inc").write_text(
        f"* written by tests/cases/make_frames.py: {about}\n"
        f".param frame_start={start_s:g} frame_end={end_s:g}\n"
        f"venvelope env 0 pwl({body})\n")
    lines = [f"# written by tests/cases/make_frames.py: {about}",
             f"# start_s {start_s:g}", f"# word_first {word_first}", f"# word_count {word_count}",
             "# bit high_fraction"]
    lines += [f"{bit} {fraction:g}" for bit, fraction in pulses]
    (HERE / f"{name}.bits").write_text("\n".join(lines) + "\n")


def main():
    word = [(bit, NOMINAL[bit]) for bit in prbs7(32)]
    write_case("frame_random", PREAMBLE + word + TRAILER, FRAME_START_S, len(PREAMBLE), 32,
               "32-bit pseudo-random word at 75 and 25 % between preamble and trailer")

    pairs = de_bruijn_pairs(EXTREMES)
    extremes = (pairs + pairs[1:])[:32]
    write_case("pulse_width", PREAMBLE + extremes + TRAILER, FRAME_START_S, len(PREAMBLE), 32,
               "32-bit word holding every ordered pair of 1 at 65 and 80 % and 0 at 20 and 35 %")

    burst = PREAMBLE + [(1, 0.75), (0, 0.25)] + TRAILER
    write_case("ripple_burst", burst, 21.5e-6, len(PREAMBLE), 2,
               "no carrier while the ripple runs, then a short burst that must be decoded")

    # the first four bits alternate ones and zeros, the carrier duty of the random frame
    burst = PREAMBLE + [(1, 0.75), (0, 0.25)] + TRAILER
    write_case("enable_burst", burst, FRAME_START_S, len(PREAMBLE), 2,
               "short burst after EN, at the carrier duty of the random frame")
    # with EN strapped high the start-up time counts from the supply ramp, which ends at 1 us
    write_case("power_up_burst", burst, 6e-6, len(PREAMBLE), 2,
               "short burst after a supply ramp with EN strapped high")


if __name__ == "__main__":
    main()
