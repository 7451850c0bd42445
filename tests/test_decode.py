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
    figures = decode.idle_figures(time, waves, case, LEVEL, 1e-6, 1e-6)
    assert figures["false_edges"] == 4
    dead = {name: np.zeros_like(time) for name in waves}
    assert "false_edges" not in decode.idle_figures(time, dead, case, LEVEL, 1e-6, 1e-6)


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


def pulse_frame(pulses, start=3e-6, lag_rise=0.1e-6, lag_fall=0.1e-6):
    """ENV of a receiver that delays every rising edge by lag_rise and every falling edge by lag_fall."""
    end = start + (len(pulses) + 1) * decode.BIT_S
    time = np.arange(0, end, STEP)
    edges = []
    for index, (_, fraction) in enumerate(pulses):
        rise = start + index * decode.BIT_S
        edges += [rise + lag_rise, rise + fraction * decode.BIT_S + lag_fall]
    return time, square(time, edges)


EXTREME_WORD = [(1, 0.75), (0, 0.25), (1, 0.65), (0, 0.35), (1, 0.80), (0, 0.20), (1, 0.65), (0, 0.20), (0, 0.25)]


def extreme_case():
    bits = [bit for bit, _ in EXTREME_WORD]
    fractions = [fraction for _, fraction in EXTREME_WORD]
    return decode.Case(3e-6, 2, 6, bits, fractions)


def test_shares_of_an_ideal_receiver_are_the_sent_fractions():
    time, env = pulse_frame(EXTREME_WORD)
    shares = decode.read_shares(time, env, LEVEL, extreme_case())
    assert shares[(1, 0.65)] == pytest.approx(0.65, abs=0.003)
    assert shares[(1, 0.80)] == pytest.approx(0.80, abs=0.003)
    assert shares[(0, 0.20)] == pytest.approx(0.20, abs=0.003)
    assert shares[(0, 0.35)] == pytest.approx(0.35, abs=0.003)


def test_a_slow_release_lengthens_every_pulse_and_its_margin_has_a_sign():
    # 100 ns more on the falling edge than on the rising edge: every share grows by 0.1
    time, env = pulse_frame(EXTREME_WORD, lag_rise=0.05e-6, lag_fall=0.15e-6)
    figures = decode.share_figures(decode.read_shares(time, env, LEVEL, extreme_case()))
    assert figures["share_zero_35_pct"] == pytest.approx(45, abs=0.3)
    assert figures["margin_zero_35_pct"] == pytest.approx(100 * decode.DECISION_SHARE - 45, abs=0.3)
    assert figures["margin_one_65_pct"] == pytest.approx(75 - 100 * decode.DECISION_SHARE, abs=0.3)


def test_the_worst_share_is_picked_in_either_order():
    # the two 65 % ones are shortened by different amounts, first one way round and then the other
    for shorter, longer in ((0.60, 0.63), (0.63, 0.60)):
        word = list(EXTREME_WORD)
        word[2], word[6] = (1, shorter), (1, longer)
        time, env = pulse_frame(word)
        case = extreme_case()
        case.fractions[2] = case.fractions[6] = 0.65
        shares = decode.read_shares(time, env, LEVEL, case)
        assert shares[(1, 0.65)] == pytest.approx(0.60, abs=0.003)


def test_a_missing_pulse_is_an_error_not_a_share():
    time, env = pulse_frame(EXTREME_WORD)
    env[(time > 5e-6) & (time < 6e-6)] = 0.0
    with pytest.raises(decode.WaveError):
        decode.read_shares(time, env, LEVEL, extreme_case())


def test_comp_edges_per_burst_see_a_double_pulse():
    time, env = pulse_frame(EXTREME_WORD)
    fewest, most = decode.burst_edges(time, env, LEVEL, extreme_case())
    assert (fewest, most) == (1, 1)
    doubled = np.where((time > 5.12e-6) & (time < 5.14e-6), 0.0, env)
    fewest, most = decode.burst_edges(time, doubled, LEVEL, extreme_case())
    assert (fewest, most) == (1, 2)


def test_idle_edges_count_from_enable():
    word = [1, 0, 1, 1]
    bits, fractions = frame(word)
    time, waves = receiver(bits, fractions, start=22e-6)
    case = decode.Case(22e-6, 2, 4, bits, fractions)
    glitch = (time > 0.5e-6) & (time < 0.6e-6)
    waves["clk"] = np.where(glitch, 1.2, waves["clk"])
    assert decode.idle_figures(time, waves, case, LEVEL, 0.2e-6, 0.2e-6)["false_edges"] == 2
    assert decode.idle_figures(time, waves, case, LEVEL, 1e-6, 1e-6)["false_edges"] == 0


def test_inner_edges_count_from_their_own_start():
    bits, fractions = frame([1, 0, 1, 1])
    time, waves = receiver(bits, fractions, start=22e-6)
    case = decode.Case(22e-6, 2, 4, bits, fractions)
    waves["comp"] = np.where((time > 0.5e-6) & (time < 0.6e-6), 1.2, waves["comp"])
    waves["env"] = np.where((time > 2e-6) & (time < 2.1e-6), 1.2, waves["env"])
    early = decode.idle_figures(time, waves, case, LEVEL, 0.2e-6, 1e-6)
    assert (early["inner_edges"], early["output_edges"], early["false_edges"]) == (2, 0, 2)
    late = decode.idle_figures(time, waves, case, LEVEL, 0.2e-6, 0.3e-6)
    assert (late["inner_edges"], late["false_edges"]) == (4, 4)
    outputs_only = decode.idle_figures(time, waves, case, LEVEL, 0.0)
    assert "inner_edges" not in outputs_only and outputs_only["false_edges"] == 0


def test_waves_with_a_nan_fail(tmp_path):
    rows = [f"{index}e-9 0 {index}e-9 0 {index}e-9 0 {index}e-9 0" for index in range(20)]
    rows[5] = "5e-9 nan 5e-9 0 5e-9 0 5e-9 0"
    (tmp_path / "waves.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(decode.WaveError):
        decode.read_waves(tmp_path / "waves.txt")


def test_comp_delays_read_each_edge_against_the_drive():
    # COMP 40 ns late on every rise and 110 ns late on every fall: a 70 ns stretch, not -70
    time, comp = pulse_frame(EXTREME_WORD, lag_rise=40e-9, lag_fall=110e-9)
    figures = decode.delay_figures(decode.comp_delays(time, comp, LEVEL, extreme_case()))
    assert figures["comp_rise_delay_one_80_ns"] == pytest.approx(40, abs=1.5)
    assert figures["comp_fall_delay_one_80_ns"] == pytest.approx(110, abs=1.5)
    assert figures["comp_stretch_zero_35_ns"] == pytest.approx(70, abs=2)
    assert figures["comp_stretch_one_65_ns"] == pytest.approx(70, abs=2)


def test_the_worst_stretch_is_picked_in_either_order():
    # the two 65 % ones and the two 20 % zeros are stretched by different amounts, both ways round
    for first, second in ((0.60, 0.63), (0.63, 0.60)):
        word = list(EXTREME_WORD)
        word[2], word[6] = (1, first), (1, second)
        word[5], word[7] = (0, first - 0.40), (0, second - 0.40)
        time, comp = pulse_frame(word)
        case = extreme_case()
        case.fractions[2] = case.fractions[6] = 0.65
        case.fractions[5] = case.fractions[7] = 0.20
        figures = decode.delay_figures(decode.comp_delays(time, comp, LEVEL, case))
        # a '1' is judged by its shortest pulse and a '0' by its longest
        assert figures["comp_stretch_one_65_ns"] == pytest.approx(-50, abs=2)
        assert figures["comp_stretch_zero_20_ns"] == pytest.approx(30, abs=2)


def test_comp_without_a_fall_is_an_error_not_a_delay():
    time, comp = pulse_frame(EXTREME_WORD, lag_rise=40e-9, lag_fall=110e-9)
    comp[time > 7.5e-6] = 1.2
    with pytest.raises(decode.WaveError):
        decode.comp_delays(time, comp, LEVEL, extreme_case())
