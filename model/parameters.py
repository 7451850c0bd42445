"""Parameter record of one corner, as the model testbench writes it, and the model built on it."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import link

SCALARS = ("vdd", "temp_c", "vs_rest", "vr_rest", "capacitance", "coupling", "rising", "falling",
           "hold_delay", "ripple_mvpp", "ripple_start", "transistor_threshold")
TABLES = {"diode_u": "diode_i", "load_v": "load_i", "gain_frequency": "gain_real",
          "noise_frequency": "detector_noise", "ripple_time": "ripple_difference"}
SAME_LENGTH = (("gain_frequency", "gain_imag"), ("noise_frequency", "comparator_noise"))


class ParameterError(Exception):
    pass


def _scalar(record, name):
    value = record.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {name} is missing or not a finite number: {value!r}")
    return float(value)


def _array(record, name):
    value = record.get(name)
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"parameter {name} is missing or not a list of numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"parameter {name} holds something other than numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ParameterError(f"parameter {name} holds something other than finite numbers")
    return array


def load(path):
    """The model of one corner, from its parameters.json. A missing or garbled record raises ParameterError."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise ParameterError(f"{path} does not hold a record")
    scalars = {name: _scalar(record, name) for name in SCALARS}
    arrays = {}
    for axis, values in list(TABLES.items()) + list(SAME_LENGTH):
        arrays[axis], arrays[values] = _array(record, axis), _array(record, values)
        if len(arrays[axis]) != len(arrays[values]):
            raise ParameterError(f"parameters {axis} and {values} differ in length")
        if not np.all(np.diff(arrays[axis]) > 0):
            raise ParameterError(f"parameter {axis} does not increase")
    if not scalars["capacitance"] > 0:
        raise ParameterError("the node capacitance must be positive")
    if not scalars["vr_rest"] > scalars["vs_rest"]:
        raise ParameterError("VR must rest above VS")

    detector = link.Detector(scalars["vdd"], scalars["temp_c"], scalars["vs_rest"], scalars["vr_rest"],
                             scalars["capacitance"], scalars["coupling"], arrays["diode_u"], arrays["diode_i"],
                             arrays["load_v"], arrays["load_i"])
    comparator = link.Comparator(scalars["rising"], scalars["falling"], arrays["gain_frequency"],
                                 arrays["gain_real"] + 1j * arrays["gain_imag"])
    currents = record.get("rest_current")
    if not isinstance(currents, dict) or not currents:
        raise ParameterError("parameter rest_current is missing or empty")
    rest_current = {block: _scalar(currents, block) for block in currents}
    return Model(detector, comparator, arrays["noise_frequency"], arrays["detector_noise"],
                 arrays["comparator_noise"], arrays["ripple_time"], arrays["ripple_difference"],
                 scalars["ripple_start"], scalars["ripple_mvpp"], scalars["hold_delay"],
                 scalars["transistor_threshold"], rest_current)


@dataclass
class Model:
    detector: link.Detector
    comparator: link.Comparator
    noise_frequency: np.ndarray
    detector_noise: np.ndarray
    comparator_noise: np.ndarray
    ripple_time: np.ndarray
    ripple_difference: np.ndarray
    ripple_start: float
    ripple_mvpp: float
    hold_delay: float
    transistor_threshold: float
    rest_current: dict

    @property
    def decision_time(self):
        return link.decision_time(self.hold_delay)

    def threshold(self):
        return link.threshold(self.detector, self.comparator, self.decision_time)

    def sigma(self):
        return link.noise_sigma(self.noise_frequency, (self.detector_noise, self.comparator_noise), self.comparator)

    def residue(self):
        return link.ripple_residue(self.comparator, self.ripple_time, self.ripple_difference, self.ripple_start)

    def log10_error_probability(self, amplitudes, ripple=False):
        """log10 of the bit-error probability of one carrier decision at each amplitude, without or with ripple."""
        # a residue that never leaves its level in one direction gives that margin nothing
        rise, fall = (max(0.0, excursion) for excursion in self.residue()) if ripple else (0.0, 0.0)
        sigma = self.sigma()
        carrier = link.carrier_margin(self.detector, self.comparator, amplitudes) - fall
        rest = link.rest_margin(self.detector, self.comparator) - rise
        return np.array([link.log10_sum(link.log10_error_probability(margin, sigma),
                                        link.log10_error_probability(rest, sigma)) for margin in carrier])

    def figures(self, carrier):
        threshold = self.threshold()
        sigma = self.sigma()
        rise, fall = self.residue()
        first, second = self.comparator.poles
        detector = self.detector
        quiet, rippled = (self.log10_error_probability(np.array([carrier]), ripple)[0] for ripple in (False, True))
        return {
            "model_threshold_mv": threshold * 1e3,
            "transistor_threshold_mv": self.transistor_threshold * 1e3,
            "threshold_error_mv": abs(threshold - self.transistor_threshold) * 1e3,
            "model_bessel_threshold_mv": link.bessel_trip(detector.n, detector.temp_c, detector.k,
                                                           self.comparator.rising) * 1e3,
            "model_rest_offset_mv": detector.rest_offset * 1e3,
            "model_n": detector.n,
            "model_k": detector.k,
            "model_sink_na": detector.sink_current * 1e9,
            "model_node_ff": detector.capacitance * 1e15,
            "model_rising_trip_mv": self.comparator.rising * 1e3,
            "model_hysteresis_mv": self.comparator.hysteresis * 1e3,
            "model_pole1_mhz": first * 1e-6,
            "model_pole2_mhz": second * 1e-6,
            "model_hold_delay_ns": self.hold_delay * 1e9,
            "model_noise_estimate_uv": sigma * 1e6,
            "model_ripple_rise_mv": rise * 1e3,
            "model_ripple_fall_mv": fall * 1e3,
            "ber_220mv": 10.0 ** quiet,
            "model_log10_ber_220mv": quiet,
            "model_log10_ber_220mv_ripple": rippled,
        }
