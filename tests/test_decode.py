import numpy as np
import pytest

from tools import decode

LEVEL = 0.6
STEP = 1e-9


def square(time, edges, start_high=False):
    """A 0/1.2 V wave that toggles at each time in edges, with 1 ns ramps."""
    wave = np.full_like(time, 1.2 if start_high else 0.0)
    high = start_high
    for edge in edges:
        high = not high
        ramp = np.clip((time - edge) / 1e-9, 0, 1)
        wave = np.where(time >= edge, (ramp if high else 1 - ramp) * 1.2, wave)
    return wave


def receiver(bits, fractions, start=3e-6, latency=0.1e-6):
    """Waves of an ideal receiver: CLK rises at each bit, DATA takes bit n at the CLK fall in bit n + 1."""
    end = start + (len(bits) + 1) * decode.BIT_S
    time = np.arange(0, end, STEP)
    clk_edges, data_edges, data = [], [], 0
    for index, fraction in enumerate(fractions):
        rise = start + index * decode.BIT_S + latency
        clk_edges += [rise, rise + fraction * decode.BIT_S]
        if index >= 1 and bits[index - 1] != data:
            data = bits[index - 1]
            data_edges.append(rise + fraction * decode.BIT_S + 5e-9)
    clk = square(time, clk_edges)
    waves = {"clk": clk, "data": square(time, data_edges), "env": clk, "comp": clk}
    return time, waves


def case_of(bits, fractions, first=2, count=None):
    return decode.Case(3e-6, first, count or len(bits) - 4, list(bits), list(fractions))


def frame(word):
    bits = [1, 0] + word + [0, 0]
    fractions = [0.75 if bit else 0.25 for bit in bits]
    return bits, fractions


def test_decodes_a_known_word():
    word = [1, 0, 0, 1, 1, 1, 0, 1]
    bits, fractions = frame(word)
    time, waves = receiver(bits, fractions)
    correct, rises, decoded = decode.decode(time, waves, case_of(bits, fractions), LEVEL)
    assert correct == len(word)
    assert len(rises) == len(bits)
    assert decoded == 0b10011101


def test_a_one_bit_shift_is_not_forgiven():
    word = [1, 0, 1, 0, 1, 0, 1, 0]
    bits, fractions = frame(word)
    time, waves = receiver(bits, fractions)
    shifted = frame([0] + word[:-1])[0]
    correct, _, _ = decode.decode(time, waves, case_of(shifted, fractions), LEVEL)
    assert correct == 0


def test_inverted_data_counts_nothing():
    word = [1, 1, 0, 1, 0, 0, 1, 0]
    bits, fractions = frame(word)
    time, waves = receiver(bits, fractions)
    waves["data"] = 1.2 - waves["data"]
    correct, _, _ = decode.decode(time, waves, case_of(bits, fractions), LEVEL)
    assert correct == 0


def test_widths_know_high_from_low():
    time = np.arange(0, 3e-6, STEP)
    wave = square(time, [0.5e-6, 0.8e-6, 1.0e-6, 1.9e-6])
    high, low = decode.widths(time, wave, LEVEL, 0, 3e-6)
    assert high == pytest.approx(300e-9, abs=2e-9)
    assert low == pytest.approx(200e-9, abs=2e-9)
    high, low = decode.widths(time, 1.2 - wave, LEVEL, 0, 3e-6)
    assert high == pytest.approx(200e-9, abs=2e-9)
    assert low == pytest.approx(300e-9, abs=2e-9)


def test_shortest_width_in_either_order():
    time = np.arange(0, 4e-6, STEP)
    first_short = square(time, [0.5e-6, 0.6e-6, 1.5e-6, 1.9e-6])
    last_short = square(time, [0.5e-6, 0.9e-6, 1.5e-6, 1.6e-6])
    assert decode.widths(time, first_short, LEVEL, 0, 4e-6)[0] == pytest.approx(100e-9, abs=2e-9)
    assert decode.widths(time, last_short, LEVEL, 0, 4e-6)[0] == pytest.approx(100e-9, abs=2e-9)


def test_setup_and_hold_against_the_clock():
    bits, fractions = frame([1, 0, 1, 1, 0, 0, 1, 0])
    time, waves = receiver(bits, fractions)
    _, rises, _ = decode.decode(time, waves, case_of(bits, fractions), LEVEL)
    setup, hold = decode.setup_hold(time, waves, rises, LEVEL)
    # DATA moves 5 ns after the CLK fall; a '1' bit leaves the shortest low time, 250 ns
    assert setup == pytest.approx(245e-9, abs=3e-9)
    assert hold == pytest.approx(255e-9, abs=3e-9)


def test_false_edges_need_a_live_burst():
    bits, fractions = frame([1, 0, 1, 0])
    time, waves = receiver(bits, fractions, start=22e-6)
    glitch = square(time, [5e-6, 5.1e-6, 9e-6, 9.2e-6])
    waves["clk"] = np.maximum(waves["clk"], glitch)
    case = decode.Case(22e-6, 2, 4, bits, fractions)
    figures = decode.idle_figures(time, waves, case, LEVEL, 1e-6)
    assert figures["false_edges"] == 4
    dead = {name: np.zeros_like(time) for name in waves}
    assert "false_edges" not in decode.idle_figures(time, dead, case, LEVEL, 1e-6)


def test_missing_waves_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert decode.main(["frame", "--folder", str(tmp_path)]) == 2


def test_garbled_waves_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / decode.WAVES).write_text("0 0 0 0\n1e-9 nonsense 2 3\n")
    assert decode.main(["frame", "--folder", str(tmp_path)]) == 2
    (tmp_path / decode.WAVES).write_text("\n".join("0 0 0 0" for _ in range(20)) + "\n")
    assert decode.main(["frame", "--folder", str(tmp_path)]) == 2


def test_unknown_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert decode.main(["frame", "--folder", str(tmp_path)]) == 2


def test_a_garbled_case_fails(tmp_path):
    path = tmp_path / "case.bits"
    path.write_text("# start_s 3e-6\n# word_first 2\n# word_count 4\n1 0.75\n2 0.25\n")
    with pytest.raises(decode.WaveError):
        decode.read_case(path)
    path.write_text("1 0.75\n0 0.25\n")
    with pytest.raises(decode.WaveError):
        decode.read_case(path)
