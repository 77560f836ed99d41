# ------------------------------------------------------------------------------
# model.py   behavioural model of the modulator with block errors
# ------------------------------------------------------------------------------
"""Both integrators stepped in state space between DAC edges.

Every quantity is differential, resistors and capacitors are per side, time is
in seconds inside a period and the period is 1/CLOCK_HZ. The sign convention
is the circuit's: e = v(xp) - v(xn) at an OTA's inputs, v = v(OUTP) - v(OUTN)
at its outputs, and the open-loop OTA gives v = +A e.

First integrator, with the capacitor from each summing node to the opposite
output:

    (C1 + Cp1) de1/dt = (u - e1)/Rin + (vd1 - e1)/Rd1 - C1 dv1/dt

Second integrator, with Rz in series with C2 (capacitor voltage q):

    ib = (e2 + v2 - q)/Rz,  C2 dq/dt = ib
    Cp2 de2/dt = (v1 - e2)/R21 + (vd2 - e2)/Rd2 - ib

Each two-stage OTA is its first stage's current I(e) into an effective Miller
capacitance, whose node m follows the static transfer v = F(e) at DC, and a
second pole p2 with a zero z between m and the output:

    Cc dm/dt = I(e + en) - I(F^-1(m)),  dv/dt = p2 (m - v) + (p2/z) dm/dt

so I(e) saturating at the tail current slews the integrator, and the gain of
F falling towards the rails compresses and clips it. An ideal OTA holds e at
zero and v follows the capacitor's charge directly.

The comparator decides on v2 at the rising edge against its offset and
hysteresis, and both DACs move after a delay that grows as the comparator's
input shrinks. Every first-DAC transition adds the charge of a fixed time of
full-scale DAC current, whatever its direction. The DAC levels are measured
at the switch outputs under their resistor loads, so they carry the switches'
drop. Every res_high_po line takes the body voltage coefficients of the kit's
reference model on each unit's share of the voltage across it, because the
simulator's models carry none. Resistor and OTA input noise are held for one
period at a time.
"""

import math
import os
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from numba import njit

from . import kit, loop, netlist, spectrum

CLOCK_HZ = loop.CLOCK_HZ
PERIOD = 1.0 / CLOCK_HZ
BAND_HZ = loop.BAND_HZ


class ModelError(ValueError):
    """The parameters cannot be run as given."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Amplifier:
    """Two-stage OTA in its integrator. ideal=True ignores every other field."""
    ideal: bool = True
    first_stage_v: np.ndarray = field(default_factory=lambda: np.zeros(2))
    first_stage_a: np.ndarray = field(default_factory=lambda: np.zeros(2))
    transfer_v: np.ndarray = field(default_factory=lambda: np.zeros(2))
    transfer_out_v: np.ndarray = field(default_factory=lambda: np.zeros(2))
    miller_f: float = 0.0             # effective Miller capacitance
    second_pole_hz: float = 0.0
    zero_hz: float = math.inf         # left half-plane zero of the Miller branch
    half_gain_v: float = math.inf     # output level at half the incremental gain
    noise_hz: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_v: np.ndarray = field(default_factory=lambda: np.zeros(0))   # V/sqrt(Hz) at e

    @property
    def transconductance_s(self):
        return slope_at_zero(self.first_stage_v, self.first_stage_a)


@dataclass(frozen=True)
class Stage:
    amplifier: Amplifier
    input_ohm: float
    dac_ohm: float
    capacitance_f: float
    zero_ohm: float = 0.0
    summing_f: float = 0.0            # summing node to ground, per side
    dac_delay_s: float = 0.0
    input_units: int = 0              # res_high_po units in series, 0 for a linear resistor
    dac_units: int = 0
    zero_units: int = 0


@dataclass(frozen=True)
class Quantiser:
    offset_v: float = 0.0
    hysteresis_v: float = 0.0         # positive favours the previous decision
    delay_input_v: np.ndarray = field(default_factory=lambda: np.array([1e-6, 1.0]))
    delay_s: np.ndarray = field(default_factory=lambda: np.array([0.5, 0.5]) * PERIOD)


@dataclass(frozen=True)
class Dac:
    first_one_v: float = -loop.DAC_VOLTS     # vd1 for a decision of 1
    first_zero_v: float = loop.DAC_VOLTS
    second_one_v: float = -loop.DAC_VOLTS
    second_zero_v: float = loop.DAC_VOLTS
    transition_s: float = 0.0         # extra charge per first-DAC transition
    switch_ohm: float = 0.0           # in series with Rd, its drop is already in the levels

    @property
    def full_scale_v(self):
        return 0.5 * (self.first_zero_v - self.first_one_v)


@dataclass(frozen=True)
class Parameters:
    first: Stage
    second: Stage
    quantiser: Quantiser = Quantiser()
    dac: Dac = Dac()
    temp: float = 27.0
    voltage_coefficients: tuple = (0.0, 0.0, 0.0)    # res_high_po body, per volt across a unit


def slope_at_zero(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or not (x[0] < 0 < x[-1]):
        raise ModelError("a curve must run through zero with at least three points")
    index = int(np.searchsorted(x, 0.0))
    low, high = max(index - 1, 0), min(index + 1, len(x) - 1)
    return (y[high] - y[low]) / (x[high] - x[low])


# ------------------------------------------------------------------------------
# Ideal loop in the model's terms
# ------------------------------------------------------------------------------

def ideal_parameters(real, conditions=loop.Conditions(), capacitance_f=1e-12):
    """The loop of telemetry.loop.simulate: ideal OTAs, comparator and DAC."""
    a1 = real.a1 / conditions.rc_ratio
    k21 = real.k21 / conditions.rc_ratio
    kd2 = real.kd2 / conditions.rc_ratio
    rd1 = PERIOD / (a1 * capacitance_f)
    first = Stage(Amplifier(), rd1, rd1, capacitance_f, dac_delay_s=conditions.dac1_extra * PERIOD)
    r21 = PERIOD / (k21 * capacitance_f)
    rd2 = PERIOD / (kd2 * capacitance_f)
    rz = real.tau_z * conditions.rc_ratio * PERIOD / capacitance_f     # Rz/R21 is a resistor ratio
    second = Stage(Amplifier(), r21, rd2, capacitance_f, rz, dac_delay_s=conditions.dac2_extra * PERIOD)
    quantiser = Quantiser(delay_s=np.array([1.0, 1.0]) * conditions.delay * PERIOD)
    return Parameters(first, second, quantiser, Dac(transition_s=conditions.transition * PERIOD))


# ------------------------------------------------------------------------------
# Kernel
# ------------------------------------------------------------------------------

# stage vector
IDEAL, RIN, RD, CAP, RZ, CP, CC, POLE, LEAD, NIN, ND, NZ, VC1, VC2, VC3 = range(15)
# state vector
E1, M1, V1, E2, M2, V2, Q2 = range(7)
# noise rows
N_IN1, N_D1, N_OTA1, N_IN2, N_D2, N_OTA2 = range(6)


def stage_vector(stage, coefficients=(0.0, 0.0, 0.0)):
    amplifier = stage.amplifier
    units = [float(stage.input_units), float(stage.dac_units), float(stage.zero_units)]
    if amplifier.ideal:
        return np.array([1.0, stage.input_ohm, stage.dac_ohm, stage.capacitance_f, stage.zero_ohm,
                         0.0, 0.0, 0.0, 0.0, *units, *coefficients])
    return np.array([0.0, stage.input_ohm, stage.dac_ohm, stage.capacitance_f, stage.zero_ohm,
                     stage.summing_f, amplifier.miller_f, 2 * math.pi * amplifier.second_pole_hz,
                     amplifier.second_pole_hz / amplifier.zero_hz, *units, *coefficients])


@njit(cache=True)
def _conductance(voltage, units, stage):
    """Conductance of a line of equal units over its nominal, for the differential voltage across it.

    Each side's line carries half the differential voltage, shared by its units.
    """
    if units <= 0.0:
        return 1.0
    x = abs(voltage) / (2.0 * units)
    return 1.0 / (1.0 + stage[VC1] * x + stage[VC2] * x * x + stage[VC3] * x * x * x)


@njit(cache=True)
def _lookup(x, table):
    """Linear interpolation on a uniform grid table[0] with values table[1], clamped."""
    grid = table[0]
    last = len(grid) - 1
    position = (x - grid[0]) / (grid[1] - grid[0])
    if position <= 0.0:
        return table[1, 0]
    if position >= last:
        return table[1, last]
    index = int(position)
    fraction = position - index
    return table[1, index] + fraction * (table[1, index + 1] - table[1, index])


@njit(cache=True)
def _saturated(m, rate, tables):
    """The Miller node's rate, held at the ends of the measured output range."""
    if (m >= tables[2, -1] and rate > 0.0) or (m <= tables[2, 0] and rate < 0.0):
        return 0.0
    return rate


@njit(cache=True)
def _outside(e, tables):
    return e < tables[0, 0] or e > tables[0, -1]


@njit(cache=True)
def _derivative(state, rate, u, vd1, vd2, noise, first, second, tables1, tables2):
    e1, m1, v1, e2, m2, v2, q = state[0], state[1], state[2], state[3], state[4], state[5], state[6]

    # first integrator
    if first[IDEAL] > 0:
        current = ((u + noise[N_IN1]) / first[RIN] * _conductance(u, first[NIN], first)
                   + (vd1 + noise[N_D1]) / first[RD] * _conductance(vd1, first[ND], first))
        rate[E1] = 0.0
        rate[V1] = current / first[CAP]
        rate[M1] = rate[V1]
    else:
        current = ((u + noise[N_IN1] - e1) / first[RIN] * _conductance(u - e1, first[NIN], first)
                   + (vd1 + noise[N_D1] - e1) / first[RD] * _conductance(vd1 - e1, first[ND], first))
        held = _lookup(m1, tables1[2:4])
        rate[M1] = (_lookup(e1 + noise[N_OTA1], tables1[0:2]) - _lookup(held, tables1[0:2])) / first[CC]
        rate[M1] = _saturated(m1, rate[M1], tables1)
        rate[V1] = first[POLE] * (m1 - v1) + first[LEAD] * rate[M1]
        rate[E1] = (current - first[CAP] * rate[V1]) / (first[CAP] + first[CP])

    # second integrator
    if second[IDEAL] > 0:
        current = ((v1 + noise[N_IN2]) / second[RIN] * _conductance(v1, second[NIN], second)
                   + (vd2 + noise[N_D2]) / second[RD] * _conductance(vd2, second[ND], second))
        rate[E2] = 0.0
        rate[M2] = 0.0
        rate[V2] = 0.0
        rate[Q2] = current / second[CAP]
    else:
        branch = (e2 + v2 - q) / second[RZ] * _conductance(e2 + v2 - q, second[NZ], second)
        current = ((v1 + noise[N_IN2] - e2) / second[RIN] * _conductance(v1 - e2, second[NIN], second)
                   + (vd2 + noise[N_D2] - e2) / second[RD] * _conductance(vd2 - e2, second[ND], second))
        held = _lookup(m2, tables2[2:4])
        rate[M2] = (_lookup(e2 + noise[N_OTA2], tables2[0:2]) - _lookup(held, tables2[0:2])) / second[CC]
        rate[M2] = _saturated(m2, rate[M2], tables2)
        rate[V2] = second[POLE] * (m2 - v2) + second[LEAD] * rate[M2]
        rate[Q2] = branch / second[CAP]
        rate[E2] = (current - branch) / second[CP]


@njit(cache=True)
def _second_output(state, vd2, noise, second):
    """Comparator input: the OTA output, or the ideal stage's capacitor plus Rz drop."""
    if second[IDEAL] > 0:
        current = ((state[V1] + noise[N_IN2]) / second[RIN] * _conductance(state[V1], second[NIN], second)
                   + (vd2 + noise[N_D2]) / second[RD] * _conductance(vd2, second[ND], second))
        return state[Q2] + second[RZ] * current
    return state[V2]


@njit(cache=True)
def _advance(state, span, steps, u, vd1, vd2, noise, first, second, tables1, tables2, peaks):
    """Classical Runge-Kutta over span seconds in equal steps."""
    h = span / steps
    k1 = np.empty(7)
    k2 = np.empty(7)
    k3 = np.empty(7)
    k4 = np.empty(7)
    probe = np.empty(7)
    for _ in range(steps):
        _derivative(state, k1, u, vd1, vd2, noise, first, second, tables1, tables2)
        for i in range(7):
            probe[i] = state[i] + 0.5 * h * k1[i]
        _derivative(probe, k2, u, vd1, vd2, noise, first, second, tables1, tables2)
        for i in range(7):
            probe[i] = state[i] + 0.5 * h * k2[i]
        _derivative(probe, k3, u, vd1, vd2, noise, first, second, tables1, tables2)
        for i in range(7):
            probe[i] = state[i] + h * k3[i]
        _derivative(probe, k4, u, vd1, vd2, noise, first, second, tables1, tables2)
        for i in range(7):
            state[i] += h * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]) / 6.0
        peaks[0] = max(peaks[0], abs(state[V1]))
        peaks[1] = max(peaks[1], abs(_second_output(state, vd2, noise, second)))
        if first[IDEAL] == 0 and _outside(state[E1], tables1):
            peaks[2] += 1
        if second[IDEAL] == 0 and _outside(state[E2], tables2):
            peaks[3] += 1


@njit(cache=True)
def _run(inputs, noise, state, old, first, second, tables1, tables2, quantiser, delay_table, dac, steps):
    count = len(inputs)
    bits = np.empty(count, dtype=np.int8)
    peaks = np.zeros(4)               # both output peaks, then steps outside each table
    offset, hysteresis, dac1_delay, dac2_delay = quantiser[0], quantiser[1], quantiser[2], quantiser[3]
    one1, zero1, one2, zero2, kick = dac[0], dac[1], dac[2], dac[3], dac[4]
    late = 0
    for n in range(count):
        sample = noise[:, n]
        vd2_old = one2 if old == 1 else zero2
        y = _second_output(state, vd2_old, sample, second)

        # decision against offset and hysteresis
        threshold = offset - hysteresis if old == 1 else offset + hysteresis
        new = 1 if y > threshold else 0
        bits[n] = new

        # DAC edges after a delay that grows for small inputs
        overdrive = max(abs(y - threshold), delay_table[2, 0])
        delay = np.interp(math.log(overdrive), delay_table[0], delay_table[1])
        edge1 = delay + dac1_delay
        edge2 = delay + dac2_delay
        if edge1 >= PERIOD or edge2 >= PERIOD:
            late += 1
            edge1 = min(edge1, 0.999 * PERIOD)
            edge2 = min(edge2, 0.999 * PERIOD)

        # three spans split at the two edges
        time = 0.0
        stops = (min(edge1, edge2), max(edge1, edge2), PERIOD)
        for stop in stops:
            span = stop - time
            if span <= 0.0:
                continue
            vd1 = (one1 if new == 1 else zero1) if time >= edge1 else (one1 if old == 1 else zero1)
            vd2 = (one2 if new == 1 else zero2) if time >= edge2 else (one2 if old == 1 else zero2)
            count_steps = max(1, int(math.ceil(steps * span / PERIOD)))
            _advance(state, span, count_steps, inputs[n], vd1, vd2, sample, first, second,
                     tables1, tables2, peaks)
            time = stop

            # transition charge at the first DAC's edge
            if time == edge1 and new != old:
                if first[IDEAL] > 0:
                    state[V1] += kick / first[CAP]
                    state[M1] = state[V1]
                else:
                    state[E1] += kick / (first[CAP] + first[CP])
        old = new
    return bits, peaks, late, old


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def shaped_noise(generator, count, frequency_hz, density, clock_hz=CLOCK_HZ):
    """Samples held for one period whose spectrum follows a one-sided density.

    A held sample of variance S fs / 2 integrates to the charge of white noise
    of density S over the period, so each bin is scaled by sqrt(S(f) fs / 2).
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency_hz) < 2 or np.any(np.diff(frequency_hz) <= 0) or np.any(density < 0):
        raise ModelError("noise density must be non-negative on rising frequencies")
    white = np.fft.rfft(generator.standard_normal(count))
    bins = np.fft.rfftfreq(count, 1.0 / clock_hz)
    logs = np.interp(np.log(np.maximum(bins, frequency_hz[0])), np.log(frequency_hz), np.log(np.maximum(density, 1e-30)))
    scale = np.exp(logs) * math.sqrt(clock_hz / 2)
    scale[0] = 0.0
    return np.fft.irfft(white * scale, count)


def thermal_noise(generator, count, ohms, temp):
    """Held samples of a resistor's thermal voltage noise."""
    variance = kit.thermal_density(ohms, temp) * CLOCK_HZ / 2
    return generator.standard_normal(count) * math.sqrt(variance)


def noise_rows(parameters, count, seed):
    """Every noise source of the loop for one record, or zeros without a seed."""
    rows = np.zeros((6, count))
    if seed is None:
        return rows
    generator = np.random.default_rng(seed)
    temp = parameters.temp
    for stage, (resistor, dac, amplifier) in ((parameters.first, (N_IN1, N_D1, N_OTA1)),
                                              (parameters.second, (N_IN2, N_D2, N_OTA2))):
        # one resistor on each side, so the differential noise is that of twice R
        rows[resistor] = thermal_noise(generator, count, 2 * stage.input_ohm, temp)
        rows[dac] = thermal_noise(generator, count, 2 * stage.dac_ohm, temp)
        if not stage.amplifier.ideal and len(stage.amplifier.noise_hz):
            rows[amplifier] = shaped_noise(generator, count, stage.amplifier.noise_hz, stage.amplifier.noise_v)
    return rows


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

STEP_LIMIT = 1.0                  # largest rate times step
TABLE_POINTS = 4001
LEAST_STEPS = 16


@dataclass
class Record:
    bits: np.ndarray
    peak_first: float
    peak_second: float
    late: int                     # decisions whose DAC edge fell past the period
    state: np.ndarray             # at the end, to continue from
    decision: int


def fastest_rate(parameters):
    """Largest eigenvalue magnitude of the loop linearised at rest, per second."""
    first, second = stage_vector(parameters.first), stage_vector(parameters.second)
    tables1 = amplifier_tables(parameters.first.amplifier)
    tables2 = amplifier_tables(parameters.second.amplifier)
    quiet = np.zeros(6)

    def rate(state):
        result = np.zeros(7)
        _derivative(state, result, 0.0, 0.0, 0.0, quiet, first, second, tables1, tables2)
        return result

    jacobian = np.zeros((7, 7))
    for column in range(7):
        step = np.zeros(7)
        step[column] = 1e-7
        jacobian[:, column] = (rate(step) - rate(-step)) / 2e-7
    return float(np.max(np.abs(np.linalg.eigvals(jacobian))))


def steps_per_period(parameters):
    if parameters.first.amplifier.ideal and parameters.second.amplifier.ideal:
        return 1
    return max(LEAST_STEPS, int(math.ceil(PERIOD * fastest_rate(parameters) / STEP_LIMIT)))


def amplifier_tables(amplifier):
    if amplifier.ideal:
        return np.zeros((4, 2))
    first_v, first_a = np.asarray(amplifier.first_stage_v, float), np.asarray(amplifier.first_stage_a, float)
    transfer_v, transfer_out = np.asarray(amplifier.transfer_v, float), np.asarray(amplifier.transfer_out_v, float)
    if np.any(np.diff(first_v) <= 0) or np.any(np.diff(transfer_v) <= 0):
        raise ModelError("OTA curves must be swept on rising inputs")
    if np.any(np.diff(transfer_out) <= 0):
        raise ModelError("the OTA's DC transfer must rise throughout; trim its flat ends")
    if amplifier.miller_f <= 0 or amplifier.second_pole_hz <= 0:
        raise ModelError("OTA needs a positive Miller capacitance and second pole")
    points = TABLE_POINTS
    table = np.empty((4, points))
    table[0] = np.linspace(first_v[0], first_v[-1], points)
    table[1] = monotone_cubic(first_v, first_a, table[0])

    # input that holds each output level, the inverse of the DC transfer
    table[2] = np.linspace(transfer_out[0], transfer_out[-1], points)
    table[3] = monotone_cubic(transfer_out, transfer_v, table[2])
    return table


def monotone_cubic(x, y, at):
    """Piecewise cubic through (x, y) that keeps each interval's monotony.

    The slopes are Fritsch and Carlson's harmonic means. A curve measured at
    a coarse step then carries no kinks at its points, which a straight-line
    table would turn into harmonics.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)
    if len(x) < 2 or len(x) != len(y) or np.any(np.diff(x) <= 0):
        raise ModelError("a curve needs at least two points on a rising axis")
    width = np.diff(x)
    secant = np.diff(y) / width
    slope = np.zeros(len(x))
    slope[0], slope[-1] = secant[0], secant[-1]
    inner_left, inner_right = secant[:-1], secant[1:]
    same = inner_left * inner_right > 0
    left_weight = 2 * width[1:] + width[:-1]
    right_weight = width[1:] + 2 * width[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (left_weight + right_weight) / (left_weight / inner_left + right_weight / inner_right)
    slope[1:-1] = np.where(same, mean, 0.0)

    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    h = width[index]
    s = np.clip((at - x[index]) / h, 0.0, 1.0)
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s**2 * (3 - 2 * s)
    h11 = s**2 * (s - 1)
    return h00 * y[index] + h10 * h * slope[index] + h01 * y[index + 1] + h11 * h * slope[index + 1]


def simulate(parameters, inputs, noise=None, start=None, decision=1, duty=0.5):
    """Bitstream for one input per period.

    start holds the seven states and decision the DAC's state before the first
    period. Without them the loop starts empty on a decision of 1.
    """
    inputs = np.asarray(inputs, dtype=float)
    count = len(inputs)
    noise = np.zeros((6, count)) if noise is None else np.asarray(noise, dtype=float)
    if noise.shape != (6, count):
        raise ModelError(f"noise rows of shape {noise.shape}, expected (6, {count})")
    state = np.zeros(7) if start is None else np.array(start, dtype=float)
    if state.shape != (7,):
        raise ModelError("the start holds seven states")
    if not 0.4 <= duty <= 0.6:
        raise ModelError(f"clock duty {duty} outside 40 to 60 %")

    first, second = parameters.first, parameters.second
    if not second.amplifier.ideal and (second.zero_ohm <= 0 or second.summing_f <= 0):
        raise ModelError("a real second OTA needs Rz and its summing-node capacitance")
    if not first.amplifier.ideal and first.summing_f < 0:
        raise ModelError("negative summing-node capacitance")

    quantiser = parameters.quantiser
    levels = np.asarray(quantiser.delay_input_v, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0) or levels[0] <= 0:
        raise ModelError("comparator delay must be given on rising positive input levels")
    delays = np.asarray(quantiser.delay_s, dtype=float) + (duty - 0.5) * PERIOD
    delay_table = np.array([np.log(levels), delays, np.full(len(levels), levels[0])])

    dac = parameters.dac
    kick = -dac.full_scale_v / first.dac_ohm * dac.transition_s
    quantiser_vector = np.array([quantiser.offset_v, quantiser.hysteresis_v, first.dac_delay_s, second.dac_delay_s])
    dac_vector = np.array([dac.first_one_v, dac.first_zero_v, dac.second_one_v, dac.second_zero_v, kick])
    if decision not in (0, 1):
        raise ModelError(f"decision {decision!r} is not 0 or 1")
    coefficients = parameters.voltage_coefficients
    bits, peaks, late, decision = _run(inputs, noise, state, decision, stage_vector(first, coefficients),
                                       stage_vector(second, coefficients),
                                       amplifier_tables(first.amplifier), amplifier_tables(second.amplifier),
                                       quantiser_vector, delay_table, dac_vector, steps_per_period(parameters))
    for index, name in ((2, "first"), (3, "second")):
        if peaks[index] > 0:
            raise ModelError(f"the {name} integrator's virtual ground left its measured tables "
                             f"in {int(peaks[index])} steps; the input overloads the loop")
    return Record(bits, peaks[0], peaks[1], late, state, decision)



# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

RECORD_POINTS = 65536
SETTLE = 1024
SEEDS = (1, 2, 3)


@dataclass(frozen=True)
class ToneFigures:
    sndr_db: float
    sfdr_db: float
    hd2_dbc: float
    hd3_dbc: float
    peak_first: float
    peak_second: float
    late: int
    bits: np.ndarray = None


def tone_record(parameters, seed=None, points=RECORD_POINTS, duty=0.5, amplitude=loop.MINUS_6_DBFS,
                cycles=None, settle=SETTLE):
    """A coherent tone after settle periods, by default on the bin nearest 5 kHz; seed None is noise-free."""
    cycles = spectrum.tone_cycles(points) if cycles is None else cycles
    periods = np.arange(-settle, points)
    inputs = amplitude * np.sin(2 * np.pi * cycles * periods / points)
    noise = noise_rows(parameters, len(inputs), seed)

    settled = simulate(parameters, inputs[:settle], noise[:, :settle], duty=duty)
    record = simulate(parameters, inputs[settle:], noise[:, settle:], settled.state, settled.decision, duty)
    samples = 2.0 * record.bits - 1.0
    result = spectrum.analyse(samples, cycles, CLOCK_HZ, BAND_HZ)
    return ToneFigures(float(result.sndr_db), float(result.sfdr_db),
                       float(spectrum.harmonic_dbc(samples, cycles, 2)), float(spectrum.harmonic_dbc(samples, cycles, 3)),
                       record.peak_first, record.peak_second, settled.late + record.late, record.bits)


def swing_margin_pct(peak, half_gain_v):
    """Margin of an integrator's peak below the level where its OTA's gain halves."""
    if not half_gain_v > 0:
        raise ModelError(f"half-gain level {half_gain_v} is not positive")
    return 100.0 * (half_gain_v - peak) / half_gain_v


@dataclass(frozen=True)
class Figures:
    sndr_db: float                # worst of the seeded records
    sfdr_db: float
    sqnr_db: float                # noise off
    swing_margin_pct: float
    records: tuple


def worst(records):
    """Lowest SNDR and SFDR and highest peaks over records."""
    return (min(record.sndr_db for record in records), min(record.sfdr_db for record in records),
            max(record.peak_first for record in records), max(record.peak_second for record in records))


def figures(parameters, seeds=SEEDS, points=RECORD_POINTS, duty=0.5):
    noisy = [tone_record(parameters, seed, points, duty) for seed in seeds]
    quiet = tone_record(parameters, None, points, duty)
    sndr, sfdr, _, _ = worst(noisy)
    _, _, peak_first, peak_second = worst(noisy + [quiet])
    margins = [swing_margin_pct(peak, stage.amplifier.half_gain_v)
               for peak, stage in ((peak_first, parameters.first), (peak_second, parameters.second))
               if not stage.amplifier.ideal]
    margin = min(margins) if margins else 100.0
    return Figures(sndr, sfdr, quiet.sndr_db, margin, tuple(noisy + [quiet]))


# ------------------------------------------------------------------------------
# Parameters from block simulations
# ------------------------------------------------------------------------------

SOURCE_OHM = 1e3                  # bench source, per side, in series with Rin

# The transition bench's settings (reltol 1e-5, 1 ns steps) took about 200 CPU-s
# at tt on the extracted core. The model runs 1e-4 and 2 ns to save time.
TRANSITION_SETTINGS = (1e-4, 2e-9)


def miller_capacitance(transconductance, gbw_hz):
    """Effective Miller capacitance of an OTA of the given gain-bandwidth."""
    return transconductance / (2 * math.pi * gbw_hz)


def rising(values):
    """A transfer made strictly rising where it flattens at the rails."""
    values = np.maximum.accumulate(np.asarray(values, dtype=float))
    return values + 1e-9 * np.arange(len(values))


def model_amplifier(measured):
    transconductance = slope_at_zero(measured.first_stage_v, measured.first_stage_a)
    if not transconductance > 0:
        raise ModelError(f"first-stage transconductance {transconductance} is not positive")
    return Amplifier(
        ideal=False,
        first_stage_v=np.asarray(measured.first_stage_v, float),
        first_stage_a=np.asarray(measured.first_stage_a, float),
        transfer_v=np.asarray(measured.transfer_v, float),
        transfer_out_v=rising(measured.transfer_out_v),
        miller_f=miller_capacitance(transconductance, measured.gbw_hz),
        second_pole_hz=measured.second_pole_hz,
        zero_hz=measured.zero_hz,
        half_gain_v=measured.half_gain_v,
        noise_hz=np.asarray(measured.noise_hz, float),
        noise_v=np.asarray(measured.noise_v, float))


def model_stage(measured, source_ohm=0.0, units=(0, 0, 0)):
    return Stage(model_amplifier(measured), measured.input_ohm + source_ohm, measured.dac_ohm,
                 measured.capacitance_f, measured.zero_ohm, measured.input_capacitance_f, measured.dac_delay_s,
                 *units)


def unit_counts(text):
    """res_high_po units in each integrator's input, DAC and zero lines, as simulated."""
    first = netlist.subcircuit(text, "integrator_first")
    second = netlist.subcircuit(text, "integrator_second")

    def count(circuit, start, end):
        return len(netlist.resistor_line(circuit, start, end))

    return ((count(first, first.ports[0], "XP"), count(first, first.ports[2], "XP"), 0),
            (count(second, second.ports[0], "XP"), count(second, second.ports[2], "XP"), count(second, "ZP", "XP")))


def decided_delays(levels, delays):
    """The delay curve where the comparator decides by the falling edge.

    Below the least decided level the model takes that level's delay, so a
    metastable decision is counted as on time and its error is left out.
    """
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    decided = np.isfinite(delays)
    if np.count_nonzero(decided) < 2:
        raise ModelError("the comparator decided in time at fewer than two input levels")
    return levels[decided], delays[decided]


def from_blocks(first, second, comparator, transition_s, temp, units=((0, 0, 0), (0, 0, 0)),
                coefficients=(0.0, 0.0, 0.0)):
    """Model parameters from the block characterisations of one corner."""
    levels, delays = decided_delays(comparator.delay_input_v, comparator.delay_s)
    quantiser = Quantiser(comparator.offset_v, comparator.hysteresis_v, levels, delays)
    dac = Dac(comparator.dac1_one_v, comparator.dac1_zero_v, comparator.dac2_one_v, comparator.dac2_zero_v,
              transition_s, comparator.switch_ohm)
    return Parameters(model_stage(first, SOURCE_OHM, units[0]), model_stage(second, units=units[1]),
                      quantiser, dac, temp, tuple(coefficients))


def measured_parameters(folder, header, cells):
    """Runs every block simulation of the model at the bench's corner."""
    from . import amplifier, comparator, transition

    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # a corner run carries no mismatch sample, so the comparator's offset is sample 1's
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    first = amplifier.characterise("first", folder, header, cells)
    second = amplifier.characterise("second", folder, header, cells)
    decision = comparator.characterise(folder, header, cells, vdd, seed)
    charge = transition.measure(folder, header, cells, vdd, *TRANSITION_SETTINGS)
    with open(cells) as handle:
        units = unit_counts(handle.read())
    return from_blocks(first, second, decision, charge.transition_time(PERIOD), temp, units,
                       kit.voltage_coefficients())


def resistor_record(parameters, points=RECORD_POINTS):
    """Noise-free record of the measured passives with ideal OTAs, comparator and DAC."""
    ideal = replace(parameters,
                    first=replace(parameters.first, amplifier=Amplifier(), summing_f=0.0),
                    second=replace(parameters.second, amplifier=Amplifier(), summing_f=0.0),
                    quantiser=Quantiser(), dac=Dac())
    return tone_record(ideal, None, points)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def parameter_lines(parameters):
    """Every scalar the model runs with, as name = value."""
    lines = []
    for name, stage in (("first", parameters.first), ("second", parameters.second)):
        amplifier = stage.amplifier
        lines += [
            (f"{name}_input_kohm", stage.input_ohm / 1e3),
            (f"{name}_dac_kohm", stage.dac_ohm / 1e3),
            (f"{name}_capacitance_pf", stage.capacitance_f * 1e12),
            (f"{name}_zero_kohm", stage.zero_ohm / 1e3),
            (f"{name}_summing_ff", stage.summing_f * 1e15),
            (f"{name}_dac_delay_ps", stage.dac_delay_s * 1e12),
            (f"{name}_input_units", stage.input_units),
            (f"{name}_dac_units", stage.dac_units),
            (f"{name}_zero_units", stage.zero_units),
            (f"{name}_transconductance_us", amplifier.transconductance_s * 1e6),
            (f"{name}_tail_ua", 1e6 * 0.5 * (amplifier.first_stage_a[-1] - amplifier.first_stage_a[0])),
            (f"{name}_miller_pf", amplifier.miller_f * 1e12),
            (f"{name}_gbw_mhz", amplifier.transconductance_s / (2 * math.pi * amplifier.miller_f) / 1e6),
            (f"{name}_second_pole_mhz", amplifier.second_pole_hz / 1e6),
            (f"{name}_zero_mhz", amplifier.zero_hz / 1e6),
            (f"{name}_dc_gain_db", 20 * math.log10(slope_at_zero(amplifier.transfer_v, amplifier.transfer_out_v))),
            (f"{name}_half_gain_v", amplifier.half_gain_v),
            (f"{name}_noise_1khz_nv", 1e9 * float(np.interp(1e3, amplifier.noise_hz, amplifier.noise_v))),
        ]
    quantiser, dac = parameters.quantiser, parameters.dac
    lines += [
        ("comparator_offset_mv", quantiser.offset_v * 1e3),
        ("comparator_hysteresis_mv", quantiser.hysteresis_v * 1e3),
        ("comparator_least_decided_uv", 1e6 * quantiser.delay_input_v[0]),
        ("comparator_delay_least_ns", 1e9 * quantiser.delay_s[0]),
        ("comparator_delay_1mv_ns", 1e9 * float(np.interp(math.log(1e-3), np.log(quantiser.delay_input_v), quantiser.delay_s))),
        ("comparator_delay_100mv_ns", 1e9 * float(np.interp(math.log(0.1), np.log(quantiser.delay_input_v), quantiser.delay_s))),
        ("dac1_one_v", dac.first_one_v),
        ("dac1_zero_v", dac.first_zero_v),
        ("dac2_one_v", dac.second_one_v),
        ("dac2_zero_v", dac.second_zero_v),
        ("dac_switch_ohm", dac.switch_ohm),
        ("transition_charge_ps", dac.transition_s * 1e12),
        ("temperature_c", parameters.temp),
        ("resistor_vc1_per_v", parameters.voltage_coefficients[0]),
        ("resistor_vc2_per_v2", parameters.voltage_coefficients[1]),
        ("resistor_vc3_per_v3", parameters.voltage_coefficients[2]),
    ]
    return [f"{name} = {value:.6g}" for name, value in lines]


# the transistor tone run of benches/modulator_tone.sp, for make model-validation
TONE_RUN = {"points": 8192, "cycles": 9, "amplitude": 0.4, "settle": 256}


def print_record(label, record):
    print(f"# record {label}: SNDR {record.sndr_db:.2f} dB, SFDR {record.sfdr_db:.2f} dB, "
          f"HD2 {record.hd2_dbc:.1f} dBc, HD3 {record.hd3_dbc:.1f} dBc, peaks {record.peak_first:.3f} "
          f"and {record.peak_second:.3f} V, late edges {record.late}")


def main(argv):
    mode = argv[1] if len(argv) > 1 else "figures"
    duty = float(argv[2]) if len(argv) > 2 else 0.5
    if mode not in ("figures", "tone"):
        raise ModelError(f"unknown mode {mode!r}: figures [duty] or tone")
    folder = os.environ["SIGNOFF_DIR"]
    parameters = measured_parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    for line in parameter_lines(parameters):
        print(line)

    if mode == "tone":
        record = tone_record(parameters, None, **TONE_RUN)
        print_record("off", record)
        np.savetxt(os.path.join(folder, "bits.txt"), record.bits, fmt="%d")
        print(f"sndr_db = {record.sndr_db:.2f}")
        print(f"sfdr_db = {record.sfdr_db:.2f}")
        print(f"hd2_dbc = {record.hd2_dbc:.2f}")
        print(f"hd3_dbc = {record.hd3_dbc:.2f}")
        return 0

    # harmonics of the resistors' voltage coefficients alone
    linear = resistor_record(replace(parameters, voltage_coefficients=(0.0, 0.0, 0.0)))
    bent = resistor_record(parameters)
    print(f"resistor_hd2_dbc = {bent.hd2_dbc:.2f}")
    print(f"resistor_hd3_dbc = {bent.hd3_dbc:.2f}")
    print(f"linear_hd3_dbc = {linear.hd3_dbc:.2f}")

    result = figures(parameters, duty=duty)
    labels = [str(seed) for seed in SEEDS] + ["off"]
    for label, record in zip(labels, result.records):
        print_record(label, record)
    np.savez(os.path.join(folder, "model_bits.npz"),
             **{f"record_{label}": record.bits for label, record in zip(labels, result.records)})
    print(f"late_edges = {sum(record.late for record in result.records)}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"sqnr_db = {result.sqnr_db:.2f}")
    print(f"swing_margin_pct = {result.swing_margin_pct:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"modulator_model: {error}", file=sys.stderr)
        sys.exit(1)
