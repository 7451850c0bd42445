"""Link model of ferdet: replica offset, detector charge balance, comparator, noise and bit errors.

Voltages are in volts, currents in amperes and times in seconds. The detector and comparator
are described by the tables that the model testbench measures at one corner (model.parameters).
"""

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CARRIER_HZ = 40e6
REPLICA_RATIO = 5

# carrier step of the threshold testbench: on from 50 ns with a 2 ns edge, and detected when ENV
# is high over the last 200 ns of 600 ns
STEP_START = 50e-9
STEP_EDGE = 2e-9
STEP_END = 600e-9
ENV_HIGH_FROM = 400e-9
STEPS_PER_CYCLE = 256


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def replica_offset(n, temp_c, ratio=REPLICA_RATIO):
    # both diodes at the same current, the replica ratio times wider
    return n * thermal_voltage(temp_c) * math.log(ratio)


def slope_factor(rest_offset, temp_c, ratio=REPLICA_RATIO):
    return rest_offset / (thermal_voltage(temp_c) * math.log(ratio))


def sawtooth_k(sink_current, capacitance, n, temp_c, period=1 / CARRIER_HZ):
    # fall of VS between two crests, in units of n*U_T
    return sink_current * period / (capacitance * n * thermal_voltage(temp_c))


def sawtooth_term(k):
    # how far the mean of VS over the cycle lies below n*U_T*ln I0(a), in units of n*U_T, for an
    # exponential diode that conducts only at the crest: k/2 - ln(k/(1 - exp(-k))), k^2/24 for small k
    if k < 1e-4:
        return k * k / 24
    return k / 2 - math.log(k / -math.expm1(-k))


def log_bessel_i0(a):
    # ln I0(a), by its asymptotic series where I0 itself would overflow
    if a < 500:
        return math.log(float(np.i0(a)))
    return a - 0.5 * math.log(2 * math.pi * a) + math.log1p(1 / (8 * a))


def bessel_trip(n, temp_c, k, comparator_trip=0.0, ratio=REPLICA_RATIO):
    """Carrier peak at the trip for an exponential diode and a small sawtooth.

    ln I0(A/(n*U_T)) = ln ratio + k/2 - ln(k/(1 - exp(-k))) + V_trip/(n*U_T)
    """
    scale = n * thermal_voltage(temp_c)
    target = math.log(ratio) + sawtooth_term(k) + comparator_trip / scale
    if target <= 0:
        return 0.0
    low, high = 0.0, 1.0
    while log_bessel_i0(high) < target:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        if log_bessel_i0(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2 * scale


def q_function(x):
    # upper tail of the unit normal
    return 0.5 * math.erfc(x / math.sqrt(2))


def decision_time(hold_delay):
    # ENV follows COMP by the hold timer's delay, so COMP must rise that much before ENV is judged
    return ENV_HIGH_FROM - hold_delay


def log10_sum(first, second):
    # log10(10^first + 10^second) without underflow
    top = max(first, second)
    return top + math.log10(1 + 10.0 ** (min(first, second) - top))


def log10_q_function(x):
    # log10 of the upper tail, also where it underflows a double
    if x < 30:
        return math.log10(q_function(x))
    series = 1 - 1 / x**2 + 3 / x**4
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def log10_error_probability(margin, sigma):
    # one decision, gaussian noise of sigma against a margin, as log10 because it underflows
    if not sigma > 0:
        raise ValueError(f"noise sigma must be positive, not {sigma}")
    return log10_q_function(margin / sigma)


@dataclass
class Detector:
    """Signal diode, VS load and node capacitance of one corner, as the model testbench measures them.

    diode_u is the RF source voltage less VS, and diode_i the diode's current into VS there.
    load_v is VS, and load_i the current that the sinks and clamp take from VS there.
    """

    vdd: float
    temp_c: float
    vs_rest: float
    vr_rest: float
    capacitance: float
    coupling: float
    diode_u: np.ndarray
    diode_i: np.ndarray
    load_v: np.ndarray
    load_i: np.ndarray

    @property
    def rest_offset(self):
        return self.vr_rest - self.vs_rest

    @property
    def n(self):
        return slope_factor(self.rest_offset, self.temp_c)

    @property
    def sink_current(self):
        return float(np.interp(self.vs_rest, self.load_v, self.load_i))

    @property
    def k(self):
        return sawtooth_k(self.sink_current, self.capacitance, self.n, self.temp_c)

    def diode(self, u):
        if np.any(u > self.diode_u[-1]):
            raise ValueError(f"the carrier takes the diode to {np.max(u):.3f} V, past its table ({self.diode_u[-1]:.3f} V)")
        return np.interp(u, self.diode_u, self.diode_i, left=self.diode_i[0])

    def load(self, vs):
        if np.any(vs < self.load_v[0]) or np.any(vs > self.load_v[-1]):
            raise ValueError(f"VS left its load table ({self.load_v[0]:.3f} to {self.load_v[-1]:.3f} V)")
        return np.interp(vs, self.load_v, self.load_i)

    def slope(self, vs, source, source_slope):
        # charge balance of VS: C dVS/dt = I_diode(V_RF - VS) - I_load(VS) + C_c dV_RF/dt
        current = self.diode(source - vs) - self.load(vs)
        return current / self.capacitance + self.coupling * source_slope


@dataclass
class Comparator:
    """Comparator referred to VS - VR: DC trips and the transfer of its first two stages."""

    rising: float
    falling: float
    frequency: np.ndarray
    transfer: np.ndarray

    @property
    def hysteresis(self):
        return self.rising - self.falling

    @cached_property
    def poles(self):
        return two_pole_fit(self.frequency, self.transfer)

    def relative(self, frequency):
        # measured transfer over its value at the lowest frequency, interpolated in log frequency
        gain = self.transfer / self.transfer[0]
        where = np.log(frequency)
        grid = np.log(self.frequency)
        return np.interp(where, grid, gain.real) + 1j * np.interp(where, grid, gain.imag)


def two_pole_fit(frequency, transfer, highest=100e6):
    """Poles in Hz of H0/((1 + jf/f1)(1 + jf/f2)) that best fit the transfer up to highest.

    A search over a coarse grid, refined around its best point.
    """
    use = frequency <= highest
    ratio = transfer[use] / transfer[0]
    measured = np.log(np.abs(ratio)) + 1j * np.unwrap(np.angle(ratio))
    f = frequency[use][None, None, :]

    def best(first_grid, second_grid):
        first, second = np.meshgrid(first_grid, second_grid, indexing="ij")
        model = -np.log(1 + 1j * f / first[..., None]) - np.log(1 + 1j * f / second[..., None])
        error = np.sum(np.abs(model - measured[None, None, :]) ** 2, axis=-1)
        error[first > second] = np.inf
        index = np.unravel_index(np.argmin(error), error.shape)
        return float(first[index]), float(second[index])

    first, second = best(np.logspace(4, 9, 101), np.logspace(4, 9, 101))
    width = 10 ** (5 / 100)
    return best(np.geomspace(first / width, first * width, 41), np.geomspace(second / width, second * width, 41))


def carrier_source(detector, amplitudes, time):
    """RF source voltage and its slope at one time, for the threshold testbench's carrier step."""
    envelope = np.clip((time - STEP_START) / STEP_EDGE, 0, 1)
    phase = 2 * math.pi * CARRIER_HZ * time
    ramp = 1 / STEP_EDGE if STEP_START < time < STEP_START + STEP_EDGE else 0.0
    source = detector.vdd + amplitudes * envelope * math.sin(phase)
    slope = amplitudes * (envelope * 2 * math.pi * CARRIER_HZ * math.cos(phase) + ramp * math.sin(phase))
    return source, slope


def runge_kutta(derivative, time, state, step):
    """One fourth-order Runge-Kutta step of d(state)/dt = derivative(time, state)."""
    k1 = derivative(time, state)
    k2 = derivative(time + step / 2, state + step / 2 * k1)
    k3 = derivative(time + step / 2, state + step / 2 * k2)
    k4 = derivative(time + step, state + step * k3)
    return state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)


def carrier_step(detector, comparator, amplitudes, end=None, steps_per_cycle=None):
    """VS from rest through the carrier step, and the comparator's view of VS - VR.

    Returns the times, VS, and VS - VR after the comparator's two poles, one row per time step
    and one column per amplitude.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    end = end or STEP_END
    step = 1 / (CARRIER_HZ * (steps_per_cycle or STEPS_PER_CYCLE))
    count = int(round(end / step))
    first, second = comparator.poles
    rate = (2 * math.pi * first, 2 * math.pi * second)
    # rows: VS, then the comparator's first and second pole
    state = np.stack([np.full(amplitudes.shape, detector.vs_rest)]
                     + [np.full(amplitudes.shape, detector.vs_rest - detector.vr_rest)] * 2)
    times = np.arange(count + 1) * step
    path = np.empty((count + 1,) + state.shape)
    path[0] = state

    def derivative(time, state):
        vs, inner, outer = state
        source, source_slope = carrier_source(detector, amplitudes, time)
        return np.stack([detector.slope(vs, source, source_slope),
                         rate[0] * (vs - detector.vr_rest - inner), rate[1] * (inner - outer)])

    for index in range(count):
        state = runge_kutta(derivative, times[index], state, step)
        path[index + 1] = state
    return times, path[:, 0], path[:, 2]


def threshold(detector, comparator, decision, low=0.03, high=0.25, points=221):
    """Smallest carrier peak whose step takes the comparator past its rising trip by the decision time.

    Evaluated on a grid of amplitudes and interpolated between the last miss and the first hit.
    """
    amplitudes = np.linspace(low, high, points)
    _, _, seen = carrier_step(detector, comparator, amplitudes, end=decision)
    peak = seen.max(axis=0) - comparator.rising
    hits = np.nonzero(peak >= 0)[0]
    if len(hits) == 0 or hits[0] == 0:
        raise ValueError(f"the threshold lies outside {low * 1e3:.0f} to {high * 1e3:.0f} mV")
    index = hits[0]
    before, after = peak[index - 1], peak[index]
    return float(amplitudes[index - 1] + (amplitudes[index] - amplitudes[index - 1]) * -before / (after - before))


def steady_source(detector, amplitudes, time):
    """RF source voltage and its slope under a steady carrier."""
    phase = 2 * math.pi * CARRIER_HZ * time
    return (detector.vdd + amplitudes * math.sin(phase),
            amplitudes * 2 * math.pi * CARRIER_HZ * math.cos(phase))


def one_cycle(detector, amplitudes, start, steps_per_cycle):
    """VS over one cycle of a steady carrier from a given start, one row per step."""
    step = 1 / (CARRIER_HZ * steps_per_cycle)

    def derivative(time, vs):
        return detector.slope(vs, *steady_source(detector, amplitudes, time))

    path = [start.copy()]
    for index in range(steps_per_cycle):
        path.append(runge_kutta(derivative, index * step, path[-1], step))
    return np.array(path)


def periodic_state(detector, amplitudes, steps_per_cycle=None, tolerance=1e-7, limit=40):
    """VS over one carrier cycle once the charge balance closes.

    The cycle repeats when the charge that the diode passes near the crest equals what the load
    takes over the whole cycle, so VS ends the cycle where it began. The start is found by the
    secant method on that difference. Returns one row per step and one column per amplitude.
    """
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    steps = steps_per_cycle or STEPS_PER_CYCLE
    start = np.full(amplitudes.shape, detector.vs_rest)
    gap = one_cycle(detector, amplitudes, start, steps)[-1] - start
    previous, previous_gap, start = start, gap, start + gap
    for _ in range(limit):
        path = one_cycle(detector, amplitudes, start, steps)
        gap = path[-1] - start
        if np.max(np.abs(gap)) < tolerance:
            return path
        change = gap - previous_gap
        secant = np.abs(change) > 1e-15
        step = np.where(secant, -gap * (start - previous) / np.where(secant, change, 1.0), gap)
        previous, previous_gap, start = start, gap, start + step
    raise ValueError(f"the charge balance did not close within {limit} cycles")


def two_pole_view(comparator, difference):
    """A periodic VS - VR, one row a step over one cycle, as the comparator's two poles pass it."""
    samples = difference[:-1]
    spectrum = np.fft.rfft(samples, axis=0)
    harmonic = np.fft.rfftfreq(len(samples), 1 / (CARRIER_HZ * len(samples)))
    first, second = comparator.poles
    transfer = 1 / ((1 + 1j * harmonic / first) * (1 + 1j * harmonic / second))
    return np.fft.irfft(spectrum * transfer[:, None], n=len(samples), axis=0)


def carrier_margin(detector, comparator, amplitudes):
    """Highest excess of the comparator's view of VS - VR over its rising trip under a steady carrier.

    Zero at the threshold of a comparator that waits as long as it needs; negative below it.
    """
    path = periodic_state(detector, amplitudes)
    view = two_pole_view(comparator, path - detector.vr_rest)
    return view.max(axis=0) - comparator.rising


def rest_margin(detector, comparator):
    # VS - VR at rest lies the replica offset below the rising trip
    return comparator.rising + detector.rest_offset


def noise_sigma(frequency, densities, comparator):
    """RMS noise at the comparator's decision, referred to VS - VR.

    Each density (V/sqrt(Hz)) is referred to VS - VR and shaped by the comparator's relative transfer.
    """
    shaped = sum(np.asarray(density) ** 2 for density in densities) * np.abs(comparator.relative(frequency)) ** 2
    return math.sqrt(float(np.trapezoid(shaped, frequency)))


def filtered(comparator, times, difference):
    """VS - VR through the comparator's two poles, from its first value."""
    first, second = comparator.poles
    rate = (2 * math.pi * first, 2 * math.pi * second)
    stage = [difference[0], difference[0]]
    out = np.empty_like(difference)
    for index, value in enumerate(difference):
        if index:
            step = times[index] - times[index - 1]
            stage[0] += (value - stage[0]) * -math.expm1(-rate[0] * step)
            stage[1] += (stage[0] - stage[1]) * -math.expm1(-rate[1] * step)
        out[index] = stage[1]
    return out


def ripple_residue(comparator, times, difference, start):
    """Largest rise and fall of the comparator's view of VS - VR under ripple, against its level before."""
    view = filtered(comparator, times, difference)
    before = view[(times > start / 2) & (times < start)].mean()
    during = view[times > start + 0.2e-6]
    if len(during) < 2:
        raise ValueError("the ripple run ends before its ripple settles")
    return float(during.max() - before), float(before - during.min())
