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


def read_shares(time, env, case):
    return decode.read_shares(decode.word_pulses(time, env, LEVEL, case)[0], case)


def comp_delays(time, comp, case):
    return decode.comp_delays(decode.word_pulses(time, comp, LEVEL, case)[0], case)


EXTREME_WORD = [(1, 0.75), (0, 0.25), (1, 0.65), (0, 0.35), (1, 0.80), (0, 0.20), (1, 0.65), (0, 0.20), (0, 0.25)]


def extreme_case():
    bits = [bit for bit, _ in EXTREME_WORD]
    fractions = [fraction for _, fraction in EXTREME_WORD]
    return decode.Case(3e-6, 2, 6, bits, fractions)


def test_shares_of_an_ideal_receiver_are_the_sent_fractions():
    time, env = pulse_frame(EXTREME_WORD)
    shares = read_shares(time, env, extreme_case())
    assert shares[(1, 0.65)] == pytest.approx(0.65, abs=0.003)
    assert shares[(1, 0.80)] == pytest.approx(0.80, abs=0.003)
    assert shares[(0, 0.20)] == pytest.approx(0.20, abs=0.003)
    assert shares[(0, 0.35)] == pytest.approx(0.35, abs=0.003)


def test_a_slow_release_lengthens_every_pulse_and_its_margin_has_a_sign():
    # 100 ns more on the falling edge than on the rising edge: every share grows by 0.1
    time, env = pulse_frame(EXTREME_WORD, lag_rise=0.05e-6, lag_fall=0.15e-6)
    figures = decode.share_figures(read_shares(time, env, extreme_case()))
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
        shares = read_shares(time, env, case)
        assert shares[(1, 0.65)] == pytest.approx(0.60, abs=0.003)


def test_a_missing_pulse_is_lost_not_a_share():
    # bit 2, the 65 % '1' that starts at 5 us, has no pulse: it is lost, and the other 65 % '1'
    # (bit 6) still gives the class its share
    time, env = pulse_frame(EXTREME_WORD)
    env[(time > 5e-6) & (time < 6e-6)] = 0.0
    pulses, lost = decode.word_pulses(time, env, LEVEL, extreme_case())
    assert lost == [2]
    assert 2 not in pulses
    assert decode.read_shares(pulses, extreme_case())[(1, 0.65)] == pytest.approx(0.65, abs=0.003)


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
    figures = decode.delay_figures(comp_delays(time, comp, extreme_case()))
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
        figures = decode.delay_figures(comp_delays(time, comp, case))
        # a '1' is judged by its shortest pulse and a '0' by its longest
        assert figures["comp_stretch_one_65_ns"] == pytest.approx(-50, abs=2)
        assert figures["comp_stretch_zero_20_ns"] == pytest.approx(30, abs=2)


def test_comp_without_a_fall_is_lost_not_a_delay():
    # COMP stays high from 7.5 us, inside the 80 % '1' of bit 4: bits 5 to 7 are lost, and the
    # 80 % '1' is not read as a fall delay that runs to the end of the frame
    time, comp = pulse_frame(EXTREME_WORD, lag_rise=40e-9, lag_fall=110e-9)
    comp[time > 7.5e-6] = 1.2
    pulses, lost = decode.word_pulses(time, comp, LEVEL, extreme_case())
    assert lost == [5, 6, 7]
    delays = decode.comp_delays(pulses, extreme_case())
    assert sorted(delays) == [(0, 0.35), (1, 0.65)]
    assert delays[(1, 0.65)] == pytest.approx((40e-9, 110e-9), abs=1.5e-9)


# the pulse_width post on the project's own 32-bit case, through main

def pulse_case():
    return decode.read_case(decode.ROOT / "tests" / "cases" / "pulse_width.bits")


def pulse_waves(case, lag_rise=40e-9, lag_fall=110e-9):
    """CLK and DATA of an ideal receiver, and ENV and COMP that lag the drive's edges."""
    time, waves = receiver(case.bits, case.fractions, start=case.start_s)
    _, env = pulse_frame(list(zip(case.bits, case.fractions)), case.start_s, lag_rise, lag_fall)
    waves["env"] = waves["comp"] = env[:len(time)]
    return time, waves


def run_post(tmp_path, monkeypatch, capsys, time, waves):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    columns = [column for name in decode.COLUMNS for column in (time, waves[name])]
    np.savetxt(tmp_path / decode.WAVES, np.column_stack(columns), fmt="%.9g")
    code = decode.main(["pulse_width", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return code, figures


def bit_window(case, index):
    start = case.start_s + index * decode.BIT_S
    return start, start + decode.BIT_S


def test_the_pulse_post_gives_the_known_answer(tmp_path, monkeypatch, capsys):
    # a 70 ns stretch adds 7 % to every share
    case = pulse_case()
    code, figures = run_post(tmp_path, monkeypatch, capsys, *pulse_waves(case))
    assert code == 0
    assert (figures["bits_ok"], figures["bits_lost"], figures["comp_bits_lost"]) == (32, 0, 0)
    decision = 100 * decode.DECISION_SHARE
    assert figures["margin_one_65_pct"] == pytest.approx(72 - decision, abs=0.3)
    assert figures["margin_one_80_pct"] == pytest.approx(87 - decision, abs=0.3)
    assert figures["margin_zero_20_pct"] == pytest.approx(decision - 27, abs=0.3)
    assert figures["margin_zero_35_pct"] == pytest.approx(decision - 42, abs=0.3)
    assert figures["comp_stretch_one_80_ns"] == pytest.approx(70, abs=2)
    # the shortest gap follows an 80 % '1': 200 ns less the 70 ns stretch
    assert figures["comp_gap_min_ns"] == pytest.approx(130, abs=2)


def first_of(case, key):
    return next(index for index in range(case.word_first, case.word_first + case.word_count)
                if decode.class_of(case, index) == key)


def test_a_swallowed_gap_loses_two_bits_and_keeps_the_other_figures(tmp_path, monkeypatch, capsys):
    # ENV and COMP stay high across the gap after the first 80 % '1': the next bit is lost, the
    # 80 % '1' gives no share across the two bits, the frame misses a bit, and every other
    # figure is still printed
    case = pulse_case()
    time, waves = pulse_waves(case)
    index = first_of(case, (1, 0.80))
    start, end = bit_window(case, index)
    waves["env"] = waves["comp"] = np.where((time > start + 0.5e-6) & (time < end + 0.1e-6), 1.2, waves["env"])
    wrong = bit_window(case, index + 2)
    waves["data"] = np.where((time > wrong[0]) & (time < wrong[1] + 0.2e-6), 1.2 - waves["data"], waves["data"])
    code, figures = run_post(tmp_path, monkeypatch, capsys, time, waves)
    assert code == 0
    assert figures["bits_ok"] < 32
    assert (figures["bits_lost"], figures["comp_bits_lost"]) == (1, 1)
    for name in ("one_65", "one_80", "zero_20", "zero_35"):
        assert f"margin_{name}_pct" in figures and f"comp_stretch_{name}_ns" in figures
    # the merged pulse is not read as a share of two bits
    assert figures["share_one_80_pct"] == pytest.approx(87, abs=0.3)
    assert figures["comp_gap_min_ns"] == pytest.approx(130, abs=2)
    assert figures["env_high_min_ns"] > 0


def test_a_swapped_edge_loses_its_bit_and_reads_no_share():
    # within one 65 % '1' ENV falls where it should rise and rises where it should fall: the bit
    # before runs on into it and the bit rises only at 75 %, so it is lost instead of giving a
    # share of 0.25 over 0.35 us
    time, env = pulse_frame(EXTREME_WORD)
    start = 3e-6 + 2 * decode.BIT_S
    inside = (time >= start) & (time < start + decode.BIT_S)
    env = np.where(inside, 1.2 - env, env)
    case = extreme_case()
    pulses, lost = decode.word_pulses(time, env, LEVEL, case)
    assert lost == [2]
    assert decode.read_shares(pulses, case)[(1, 0.65)] == pytest.approx(0.65, abs=0.003)


ORDER_WORD = [(1, 0.75), (0, 0.25), (1, 0.60), (0, 0.25), (1, 0.80), (0, 0.35), (1, 0.63), (0, 0.25),
              (0, 0.15), (1, 0.80), (0, 0.25)]


@pytest.mark.parametrize("lost", ["first", "second"])
def test_the_worst_of_the_whole_pulses_is_picked_in_either_order(lost):
    # two 65 % ones that read 60 and 63 %, and two 20 % zeros that read 25 and 15 %; the pulses
    # lost are first the earlier and then the later of each pair, so that each worst is picked
    # once from a pulse before the lost one and once from a pulse after it
    time, env = pulse_frame(ORDER_WORD)
    case = decode.Case(3e-6, 2, 8, [bit for bit, _ in ORDER_WORD], [fraction for _, fraction in ORDER_WORD])
    case.fractions[2] = case.fractions[6] = 0.65
    case.fractions[3] = case.fractions[8] = 0.20
    gone = (2, 3) if lost == "first" else (6, 8)
    for index in gone:
        start = 3e-6 + index * decode.BIT_S
        env[(time > start) & (time < start + 0.9e-6)] = 0.0
    pulses, missing = decode.word_pulses(time, env, LEVEL, case)
    assert missing == list(gone)
    shares, delays = decode.read_shares(pulses, case), decode.comp_delays(pulses, case)
    kept_one, kept_zero = (0.63, 0.15) if lost == "first" else (0.60, 0.25)
    assert shares[(1, 0.65)] == pytest.approx(kept_one, abs=0.003)
    assert shares[(0, 0.20)] == pytest.approx(kept_zero, abs=0.003)
    assert delays[(1, 0.65)][1] == pytest.approx((kept_one - 0.65) * decode.BIT_S + 0.1e-6, abs=2e-9)
    assert delays[(0, 0.20)][1] == pytest.approx((kept_zero - 0.20) * decode.BIT_S + 0.1e-6, abs=2e-9)


def test_a_class_with_every_pulse_lost_prints_no_figure_of_it(tmp_path, monkeypatch, capsys):
    # every 65 % '1' lost: its margin and stretch are absent, the rest and the count are printed
    case = pulse_case()
    time, waves = pulse_waves(case)
    gone = [index for index in range(case.word_first, case.word_first + case.word_count)
            if decode.class_of(case, index) == (1, 0.65)]
    for index in gone:
        start, _ = bit_window(case, index)
        waves["env"] = np.where((time > start) & (time < start + 0.9e-6), 0.0, waves["env"])
    code, figures = run_post(tmp_path, monkeypatch, capsys, time, waves)
    assert code == 0
    assert figures["bits_lost"] == len(gone)
    assert "margin_one_65_pct" not in figures and "share_one_65_pct" not in figures
    assert "margin_zero_35_pct" in figures


def test_a_dead_frame_counts_every_bit_lost(tmp_path, monkeypatch, capsys):
    case = pulse_case()
    time, waves = pulse_waves(case)
    waves = {name: np.zeros_like(time) for name in waves}
    code, figures = run_post(tmp_path, monkeypatch, capsys, time, waves)
    assert code == 0
    assert (figures["bits_ok"], figures["bits_lost"], figures["comp_bits_lost"]) == (0, 32, 32)
    assert not any(name.startswith(("margin_", "share_", "comp_stretch_")) for name in figures)


def test_the_pulse_post_fails_on_missing_or_garbled_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert decode.main(["pulse_width", "--folder", str(tmp_path)]) == 2
    (tmp_path / decode.WAVES).write_text("0 0 0 0 0 0 0 0\n1e-9 0 1e-9 garbled 1e-9 0 1e-9 0\n")
    assert decode.main(["pulse_width", "--folder", str(tmp_path)]) == 2
    rows = [f"{index}e-9 0 {index}e-9 0 {index}e-9 0" for index in range(20)]
    (tmp_path / decode.WAVES).write_text("\n".join(rows) + "\n")
    assert decode.main(["pulse_width", "--folder", str(tmp_path)]) == 2
    rows = [f"{index}e-9 0 {index}e-9 0 {index}e-9 0 {index}e-9 0" for index in range(20)]
    rows[7] = "7e-9 0 7e-9 nan 7e-9 0 7e-9 0"
    (tmp_path / decode.WAVES).write_text("\n".join(rows) + "\n")
    assert decode.main(["pulse_width", "--folder", str(tmp_path)]) == 2


def test_a_case_without_an_extreme_class_fails():
    case = extreme_case()
    case.fractions = [0.75 if fraction == 0.80 else fraction for fraction in case.fractions]
    with pytest.raises(decode.WaveError):
        decode.check_extremes(case)
