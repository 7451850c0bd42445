import json
import math

import numpy as np
import pytest

from model import bench, link, parameters

TEMP_C = 27.0
N = 1.25
VDD = 1.2
SINK = 500e-9


def exponential_detector(k, coupling=0.0):
    """A detector whose diode is exactly exponential, resting 0.35 V below VDD, at a given k."""
    scale = N * link.thermal_voltage(TEMP_C)
    rest = 0.35
    u = np.linspace(-0.3, 0.9, 12001)
    current = SINK * np.exp((u - rest) / scale)
    load_v = np.linspace(0.5, 1.3, 81)
    capacitance = SINK / (k * scale * link.CARRIER_HZ)
    vs_rest = VDD - rest
    return link.Detector(VDD, TEMP_C, vs_rest, vs_rest + link.replica_offset(N, TEMP_C), capacitance, coupling,
                         u, current, load_v, np.full_like(load_v, SINK))


def two_pole_comparator(first, second, rising=0.0, falling=-0.02):
    frequency = np.logspace(5, 9.5, 91)
    transfer = 300 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return link.Comparator(rising, falling, frequency, transfer)


# replica offset and the Bessel limit

def test_replica_offset_is_n_ut_ln5():
    assert link.replica_offset(1.25, 27.0) * 1e3 == pytest.approx(1.25 * 25.865 * math.log(5), rel=1e-3)
    assert link.slope_factor(0.0520, 27.0) == pytest.approx(0.0520 / (0.025865 * math.log(5)), rel=1e-3)


def test_bessel_limit_at_small_k_gives_i0_of_five():
    amplitude = link.bessel_trip(N, TEMP_C, 0.0)
    a = amplitude / (N * link.thermal_voltage(TEMP_C))
    assert float(np.i0(a)) == pytest.approx(5.0, rel=1e-6)
    assert a == pytest.approx(3.0, abs=0.05)


def test_bessel_trip_rises_with_k_and_with_the_comparator_trip():
    base = link.bessel_trip(N, TEMP_C, 0.0)
    assert link.bessel_trip(N, TEMP_C, 2.5) > base
    assert link.bessel_trip(N, TEMP_C, 0.0, comparator_trip=0.005) > base
    assert link.bessel_trip(N, TEMP_C, 0.0, comparator_trip=-0.005) < base


def test_sawtooth_term_in_both_limits():
    for k in (1e-3, 1e-2, 0.05):
        assert link.sawtooth_term(k) == pytest.approx(k * k / 24, rel=1e-2)
    for k in (30.0, 60.0):
        assert link.sawtooth_term(k) == pytest.approx(k / 2 - math.log(k), rel=1e-6)
    assert link.sawtooth_term(2.0) == pytest.approx(1 - math.log(2 / (1 - math.exp(-2))), rel=1e-9)


def test_charge_balance_meets_the_bessel_limit_for_an_exponential_diode():
    detector = exponential_detector(k=0.02)
    scale = N * link.thermal_voltage(TEMP_C)
    amplitudes = np.array([1.0, 3.0, 5.0]) * scale
    path = link.periodic_state(detector, amplitudes)
    rise = path[:-1].mean(axis=0) - detector.vs_rest
    expected = [scale * (math.log(float(np.i0(a / scale))) - link.sawtooth_term(0.02)) for a in amplitudes]
    assert rise == pytest.approx(expected, abs=0.2e-3)


def test_charge_balance_at_large_k_approaches_the_sawtooth_term_as_the_crest_narrows():
    # the sawtooth term takes the diode's conduction as an impulse at the crest; the conduction
    # angle narrows as 1/sqrt(a), so the charge balance comes closer to it at larger carriers
    scale = N * link.thermal_voltage(TEMP_C)
    detector = exponential_detector(k=2.0)
    detector.diode_u = np.linspace(-0.3, 1.6, 19001)
    detector.diode_i = SINK * np.exp((detector.diode_u - 0.35) / scale)
    detector.load_v = np.linspace(0.5, 2.3, 81)
    detector.load_i = np.full_like(detector.load_v, SINK)
    errors = []
    for a in (12.0, 30.0):
        rise = link.periodic_state(detector, [a * scale])[:-1].mean() - detector.vs_rest
        bessel = scale * math.log(float(np.i0(a)))
        errors.append(abs(rise - (bessel - scale * link.sawtooth_term(2.0))))
        # the term is 5.2 mV at k = 2, so leaving it out would fail
        assert abs(rise - bessel) > 3e-3
    assert errors[1] < errors[0]
    assert errors[1] < 1.2e-3


def test_threshold_of_a_fast_comparator_and_small_k_is_the_bessel_limit():
    detector = exponential_detector(k=0.3)
    comparator = two_pole_comparator(1e9, 1e9)
    found = link.threshold(detector, comparator, decision=link.STEP_END)
    limit = link.bessel_trip(N, TEMP_C, 0.3)
    # the fast comparator sees the sawtooth's crest, k/2*n*U_T above its mean
    crest = 0.3 / 2 * N * link.thermal_voltage(TEMP_C)
    assert limit - 3 * crest < found < limit + 1e-3
    assert found == pytest.approx(limit, rel=0.08)


def test_slower_decision_and_comparator_trip_move_the_threshold_the_right_way():
    detector = exponential_detector(k=1.0)
    comparator = two_pole_comparator(5e6, 5e6)
    late = link.threshold(detector, comparator, decision=400e-9)
    early = link.threshold(detector, comparator, decision=150e-9)
    assert early > late
    higher_trip = link.threshold(detector, two_pole_comparator(5e6, 5e6, rising=0.005), decision=400e-9)
    assert higher_trip > late + 3e-3


# bit-error probability

def test_error_probability_of_a_known_margin():
    def probability(margin, sigma):
        return 10 ** link.log10_error_probability(margin, sigma)
    assert probability(6e-3, 1e-3) == pytest.approx(9.8659e-10, rel=1e-3)
    assert probability(3e-3, 1e-3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert probability(0.0, 1e-3) == pytest.approx(0.5)
    assert probability(-6e-3, 1e-3) == pytest.approx(1 - 9.8659e-10)
    with pytest.raises(ValueError):
        link.log10_error_probability(1e-3, 0.0)


def test_log10_q_function_is_continuous_and_right_past_underflow():
    assert link.log10_q_function(6.0) == pytest.approx(math.log10(9.8659e-10), abs=1e-3)
    # the asymptotic series takes over at 30, where the exact tail is still a double
    assert link.log10_q_function(30.5) == pytest.approx(math.log10(link.q_function(30.5)), abs=1e-4)
    # Q(40) = 3.6558935e-350
    assert link.log10_q_function(40.0) == pytest.approx(-349.437, abs=1e-3)


def test_log10_sum_in_both_orders():
    assert link.log10_sum(-3.0, -5.0) == pytest.approx(math.log10(1e-3 + 1e-5))
    assert link.log10_sum(-5.0, -3.0) == pytest.approx(math.log10(1e-3 + 1e-5))
    assert link.log10_sum(-9000.0, -9001.0) == pytest.approx(-9000 + math.log10(1.1))


def test_noise_sigma_of_white_noise_through_a_flat_comparator():
    comparator = link.Comparator(0.0, -0.02, np.array([1e3, 1e10]), np.array([100.0 + 0j, 100.0 + 0j]))
    frequency = np.linspace(1e3, 1e6 + 1e3, 1001)
    density = np.full_like(frequency, 1e-7)
    assert link.noise_sigma(frequency, [density], comparator) == pytest.approx(1e-7 * math.sqrt(1e6), rel=1e-6)
    two = link.noise_sigma(frequency, [density, density], comparator)
    assert two == pytest.approx(math.sqrt(2) * 1e-4, rel=1e-6)


def test_two_pole_fit_finds_known_poles():
    comparator = two_pole_comparator(2e6, 15e6)
    first, second = comparator.poles
    assert first == pytest.approx(2e6, rel=0.05)
    assert second == pytest.approx(15e6, rel=0.05)


def test_ripple_residue_reads_rise_and_fall_apart():
    comparator = two_pole_comparator(1e9, 1e9)
    times = np.arange(0, 2e-6, 0.5e-9)
    rest = -0.05
    square = np.where(np.sin(2 * math.pi * 20e6 * times) > 0, 0.003, -0.001)
    difference = np.where(times > 1e-6, rest + square, rest)
    rise, fall = link.ripple_residue(comparator, times, difference, 1e-6)
    assert rise == pytest.approx(0.003, abs=2e-4)
    assert fall == pytest.approx(0.001, abs=2e-4)
    rise, fall = link.ripple_residue(comparator, times, np.where(times > 1e-6, rest - square, rest), 1e-6)
    assert rise == pytest.approx(0.001, abs=2e-4)
    assert fall == pytest.approx(0.003, abs=2e-4)


# bench helpers

def test_crossing_interpolates_either_edge():
    x = np.linspace(0, 1, 11)
    assert bench.crossing(x, x * 2, 0.5) == pytest.approx(0.25)
    assert bench.crossing(x, 2 - x * 2, 0.5, rising=False) == pytest.approx(0.75)
    with pytest.raises(bench.BenchError):
        bench.crossing(x, 2 - x * 2, 0.5)
    with pytest.raises(bench.BenchError):
        bench.crossing(x, np.zeros_like(x), 0.5)


def test_scientific_writes_underflowing_probabilities():
    assert bench.scientific(math.log10(2.5e-12)) == "2.50e-12"
    assert bench.scientific(-4530.25) == f"{10 ** 0.75:.2f}e-4531"
    assert float(bench.scientific(-3.0)) == pytest.approx(1e-3)


def test_table_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep i(v)\n 1 2\n 3 4\n")
    x, y = bench.table(good, 2)
    assert list(y) == [2, 4]
    bad = tmp_path / "bad.txt"
    bad.write_text(" v-sweep i(v)\n 1 nonsense\n 3 4\n")
    with pytest.raises(bench.BenchError):
        bench.table(bad, 2)
    with pytest.raises(bench.BenchError):
        bench.table(tmp_path / "missing.txt", 2)


# parameter file

def record():
    detector = exponential_detector(k=1.0)
    comparator = two_pole_comparator(5e6, 5e6, rising=0.001)
    frequency = np.logspace(3, 10, 141)
    times = np.arange(0, 2e-6, 1e-9)
    return {
        "vdd": VDD, "temp_c": TEMP_C, "vs_rest": detector.vs_rest, "vr_rest": detector.vr_rest,
        "capacitance": detector.capacitance, "coupling": 0.0, "rising": comparator.rising,
        "falling": comparator.falling, "hold_delay": 70e-9, "ripple_mvpp": 100, "ripple_start": 1e-6,
        "transistor_threshold": 0.1, "rest_current": {"bias": 0.4e-6, "detector": 1.2e-6},
        "diode_u": detector.diode_u.tolist(), "diode_i": detector.diode_i.tolist(),
        "load_v": detector.load_v.tolist(), "load_i": detector.load_i.tolist(),
        "gain_frequency": comparator.frequency.tolist(), "gain_real": comparator.transfer.real.tolist(),
        "gain_imag": comparator.transfer.imag.tolist(), "noise_frequency": frequency.tolist(),
        "detector_noise": [1e-7] * len(frequency), "comparator_noise": [1e-7] * len(frequency),
        "ripple_time": times.tolist(), "ripple_difference": [detector.vs_rest - detector.vr_rest] * len(times),
    }


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record()))
    model = parameters.load(path)
    assert model.detector.rest_offset == pytest.approx(link.replica_offset(N, TEMP_C))
    assert model.detector.n == pytest.approx(N)
    assert model.detector.k == pytest.approx(1.0, rel=1e-3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "parameters.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"capacitance"', '"capacity"'),
    lambda text: text.replace('"hold_delay": 7e-08', '"hold_delay": "seventy"'),
    lambda text: text.replace('"hold_delay": 7e-08', '"hold_delay": NaN'),
    lambda text: text.replace('"detector_noise": [1e-07, ', '"detector_noise": ['),
    lambda text: text.replace('"load_i": [', '"load_i": ["x", '),
    lambda text: "[]",
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    text = json.dumps(record())
    assert '"hold_delay": 7e-08' in text and '"detector_noise": [1e-07, ' in text
    path = tmp_path / "parameters.json"
    path.write_text(garble(text))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_swapped_rest_levels_fail(tmp_path):
    data = record()
    data["vs_rest"], data["vr_rest"] = data["vr_rest"], data["vs_rest"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)
