# ------------------------------------------------------------------------------
# loop.py   CIFB loop coefficients and ideal loop simulation
# ------------------------------------------------------------------------------
"""Second-order CT loop: NTF choice, impulse-invariant mapping, realisation.

Time is in clock periods throughout. The loop filter seen by the comparator,
for a DAC pulse from td to td + 1, is L(s) = K1/s^2 + K2/s + K0.
"""

import cmath
import math
from dataclasses import dataclass, replace

import numpy as np

from . import spectrum

CLOCK_HZ = 5.12e6
BAND_HZ = 20e3
OSR = 128
DAC_VOLTS = 0.8                   # VREFP - VREFN, differential full scale


# ------------------------------------------------------------------------------
# NTF and mapping
# ------------------------------------------------------------------------------

def ntf_denominator(oob_gain):
    """(a, b) of NTF = (z-1)^2 / (z^2 + a z + b), maximally flat poles.

    The pole family is the Butterworth-like one of the usual NTF synthesis; its
    radius is set by secant search so that |NTF(-1)| equals the out-of-band gain.
    """
    if not 1.0 < oob_gain < 4.0:
        raise ValueError(f"out-of-band gain {oob_gain} outside (1, 4)")

    def poles(x):
        me2 = -0.5 * x
        result = []
        for k in (1, 2):
            mb2 = 1 + me2 * cmath.exp(1j * (2 * k - 1) * math.pi / 2)
            pole = mb2 - cmath.sqrt(mb2 * mb2 - 1)
            result.append(1 / pole if abs(pole) > 1 else pole)
        return result

    def error(x):
        p1, p2 = poles(x)
        a = -(p1 + p2).real
        b = (p1 * p2).real
        return 4 / (1 - a + b) - oob_gain, a, b

    x0, x1 = 0.3, 0.4
    f0 = error(x0)[0]
    for _ in range(100):
        f1, a, b = error(x1)
        if abs(f1) < 1e-12:
            return a, b
        x0, x1, f0 = x1, x1 - f1 * (x1 - x0) / (f1 - f0), f1
    raise RuntimeError(f"NTF search did not converge for gain {oob_gain}")


@dataclass(frozen=True)
class LoopFilter:
    k1: float
    k2: float
    k0: float


def impulse_invariant(a, b, delay):
    """CT coefficients whose sampled pulse response equals the DT loop filter.

    The DT loop filter is H(z) = 1/NTF - 1 = ((a+2) z + (b-1)) / (z-1)^2 and the
    DAC pulse runs from delay to delay + 1, with 0 < delay < 1.
    """
    if not 0.0 < delay < 1.0:
        raise ValueError(f"delay {delay} outside (0, 1) periods")
    k1 = 1 + a + b
    k2 = 1 - b + k1 * (delay + 0.5)
    k0 = a + 2 - k2 * (1 - delay) - k1 * (1 - delay) ** 2 / 2
    return LoopFilter(k1, k2, k0)


def pulse_response(loop, delay, samples):
    """Samples n = 0 .. samples-1 of L(s) driven by the DAC pulse."""
    response = np.zeros(samples)
    for n in range(1, samples):
        if n == 1:
            inside = 1 - delay
            response[n] = loop.k1 * inside**2 / 2 + loop.k2 * inside + loop.k0
        else:
            response[n] = loop.k1 * (n - delay - 0.5) + loop.k2
    return response


def discrete_response(a, b, samples):
    """Impulse response of H(z) = ((a+2) z + (b-1)) / (z-1)^2."""
    response = np.zeros(samples)
    for n in range(1, samples):
        response[n] = (a + 2) * n + ((b - 1) * (n - 1) if n >= 2 else 0.0)
    return response


# ------------------------------------------------------------------------------
# Realisation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Realisation:
    """Integrator gains per clock period and the zero resistor's time constant.

    v1' = a1 (u - d Vr), w' = k21 v1 - kd2 d Vr, comparator input
    y = w + tau_z (k21 v1 - kd2 d Vr). a1 = 1/(Rd1 C1 fs), k21 = 1/(R21 C2 fs),
    kd2 = 1/(Rd2 C2 fs), tau_z = Rz C2 fs.
    """
    a1: float
    k21: float
    kd2: float
    tau_z: float

    @property
    def zero_over_r21(self):
        return self.tau_z * self.k21

    @property
    def zero_over_rd2(self):
        return self.tau_z * self.kd2


def realise(loop, a1, scale):
    """Gains for a first-integrator gain a1 and second-stage scale g."""
    discriminant = loop.k2**2 - 4 * loop.k1 * loop.k0
    if discriminant < 0:
        raise ValueError("K2^2 < 4 K1 K0: the zero resistor cannot realise this loop")
    tau_z = (loop.k2 - math.sqrt(discriminant)) / (2 * loop.k1)
    k21 = loop.k1 * scale / a1
    kd2 = scale * (loop.k2 - loop.k1 * tau_z)
    return Realisation(a1, k21, kd2, tau_z)


# ------------------------------------------------------------------------------
# Ideal loop simulation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Conditions:
    """Spread and delays of one simulated case, in clock periods.

    transition is the extra charge that every first-DAC transition delivers,
    whatever its direction, as a time of full-scale DAC current. It is positive
    when it adds the charge of a decision of 1.
    """
    rc_ratio: float = 1.0         # realised RC over the design value
    delay: float = 0.5            # comparator edge to DAC edge
    dac1_extra: float = 0.0       # Rd1 line delay and OTA1 lag
    dac2_extra: float = 0.0       # Rd2 line delay and OTA2 lag
    transition: float = 0.0       # charge per first-DAC transition


@dataclass
class Run:
    bits: np.ndarray
    peak_first: float
    peak_second: float


def simulate(real, inputs, conditions=Conditions(), start=(0.0, 0.0)):
    """Exact piecewise-linear integration of the ideal CT loop.

    inputs holds the differential input in volts, one value per period. Each
    period is split at the two DAC edges; between edges every input is
    constant, so the states follow closed-form polynomials.
    """
    a1 = real.a1 / conditions.rc_ratio
    k21 = real.k21 / conditions.rc_ratio
    kd2 = real.kd2 / conditions.rc_ratio
    zero21 = real.zero_over_r21
    zerod2 = real.zero_over_rd2
    edge1 = conditions.delay + conditions.dac1_extra
    edge2 = conditions.delay + conditions.dac2_extra
    if not (0 < edge1 < 1 and 0 < edge2 < 1):
        raise ValueError("DAC edges must fall inside the period")
    first_edge, second_edge = sorted((edge1, edge2))

    v1, w = start
    old = new = 1.0
    count = len(inputs)
    bits = np.empty(count, dtype=np.int8)
    peak1 = peak2 = 0.0
    kick = a1 * DAC_VOLTS * conditions.transition
    for n in range(count):
        y = w + zero21 * v1 - zerod2 * old * DAC_VOLTS
        new = 1.0 if y > 0 else -1.0
        bits[n] = 1 if new > 0 else 0
        peak2 = max(peak2, abs(y))
        u = inputs[n]
        time = 0.0
        for stop in (first_edge, second_edge, 1.0):
            step = stop - time
            if step <= 0:
                continue
            d1 = new if time >= edge1 else old
            d2 = new if time >= edge2 else old
            slope1 = a1 * (u - d1 * DAC_VOLTS)
            w += k21 * (v1 * step + slope1 * step * step / 2) - kd2 * d2 * DAC_VOLTS * step
            v1 += slope1 * step
            time = stop

            # transition charge as an impulse at the first DAC's edge
            if time == edge1 and new != old:
                v1 -= kick
            peak1 = max(peak1, abs(v1))
            peak2 = max(peak2, abs(w + zero21 * v1 - zerod2 * d2 * DAC_VOLTS))
        old = new
    return Run(bits, peak1, peak2)


def tone(points, amplitude, cycles):
    """Coherent sine of the given cycles over the record, one value a period."""
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * n / points)


# ------------------------------------------------------------------------------
# Design point and sweep
# ------------------------------------------------------------------------------

FULL_SCALE = 0.8
MINUS_6_DBFS = FULL_SCALE * 10 ** (-6 / 20)
TYPICAL_PEAK = 0.55               # V differential, both integrators
LINEAR_RANGE = 1.1                # V differential at 1.71 V
SWING_LIMIT = 0.8 * LINEAR_RANGE


@dataclass(frozen=True)
class Design:
    oob_gain: float
    centre_rc: float              # realised RC over the design value at tt
    centre_delay: float           # delay the coefficients are mapped at
    loop: LoopFilter
    real: Realisation


def unit_design(oob_gain, centre_delay):
    a, b = ntf_denominator(oob_gain)
    loop = impulse_invariant(a, b, centre_delay)
    return loop, realise(loop, 1.0, 1.0)


def scaled(oob_gain, centre_rc, centre_delay, typical_peaks, worst_peaks):
    """Design whose integrators peak at TYPICAL_PEAK at tt and at most SWING_LIMIT anywhere.

    The bitstream does not depend on a1 or the second-stage scale g, and each
    integrator's swing is proportional to its own scale, so peaks found at unit
    scale set both directly.
    """
    loop, _ = unit_design(oob_gain, centre_delay)
    a1 = min(TYPICAL_PEAK / typical_peaks[0], SWING_LIMIT / worst_peaks[0])
    scale = min(TYPICAL_PEAK / typical_peaks[1], SWING_LIMIT / worst_peaks[1])
    return Design(oob_gain, centre_rc, centre_delay, loop, realise(loop, a1, scale))


def evaluate(real, conditions, points=65536, amplitude=MINUS_6_DBFS):
    """SQNR in dB and both peaks for one case with one tone amplitude."""
    cycles = spectrum.tone_cycles(points)
    run = simulate(real, tone(points, amplitude, cycles), conditions)
    result = spectrum.analyse(run.bits, cycles, CLOCK_HZ, BAND_HZ)
    return result.sndr_db, run.peak_first, run.peak_second


# ------------------------------------------------------------------------------
# Robustness sweep
# ------------------------------------------------------------------------------

SPREAD = (0.72, 0.79, 1.0, 1.26, 1.37)

# the drawn first integrator's RC reaches 1.406 of the sized value at ss_hot,
# because each resistor unit carries its own heads and Magic adds the MIM fringe
EXTRACTED_SPREAD = SPREAD + (1.41,)
PERIOD_NS = 1e9 / CLOCK_HZ
EDGE_DELAYS = (0.45 + 1 / PERIOD_NS, 0.55 + 4 / PERIOD_NS)
OTA_LAG = {"first": 1 / (2 * math.pi * 15e6 * 0.7), "second": 1 / (2 * math.pi * 25e6 * 0.7)}


# one record can be lucky by a few dB, so the sweep takes several levels
LEVELS_DBFS = (-6.2, -6.1, -6.0, -5.9, -5.8)


@dataclass(frozen=True)
class SweepRow:
    design: Design
    worst_sqnr: float             # lowest record over the grid and levels
    worst_case: tuple
    typical_sqnr: float
    peak_first: float             # largest over the grid, scaled design
    peak_second: float
    worst_mean_sqnr: float = math.nan   # lowest mean over levels of a grid case


def extras(line_delays, rc_ratio):
    """DAC edge lag of each integrator in periods: line RC/6 and OTA lag."""
    first = (line_delays[0] * rc_ratio + OTA_LAG["first"]) * CLOCK_HZ
    second = (line_delays[1] * rc_ratio + OTA_LAG["second"]) * CLOCK_HZ
    return first, second


def typical_conditions(centre_rc, line_delays):
    first, second = extras(line_delays, 1.0)
    return Conditions(centre_rc, sum(EDGE_DELAYS) / 2, first, second)


def level_amplitude(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def sweep_point(oob_gain, centre_rc, centre_delay, line_delays, points=65536, levels_dbfs=(), spread=SPREAD):
    """Worst SQNR over the grid, and the design scaled from the -6 dBFS peaks.

    Records at levels_dbfs are added to the -6 dBFS one for the SQNR figures;
    the scaling always comes from the -6 dBFS record alone.
    """
    extra_levels = [level for level in levels_dbfs if level != -6.0]
    _, unit = unit_design(oob_gain, centre_delay)
    typical_sqnr, *typical_peaks = evaluate(unit, typical_conditions(centre_rc, line_delays), points)
    worst = (math.inf, None)
    worst_mean = math.inf
    peaks = [0.0, 0.0]
    for ratio in spread:
        for delay in EDGE_DELAYS:
            first, second = extras(line_delays, ratio)
            conditions = Conditions(ratio * centre_rc, delay, first, second)
            sqnr, high1, high2 = evaluate(unit, conditions, points)
            peaks = [max(peaks[0], high1), max(peaks[1], high2)]
            records = [sqnr] + [evaluate(unit, conditions, points, level_amplitude(level))[0] for level in extra_levels]
            if min(records) < worst[0]:
                worst = (min(records), (ratio, round(delay, 3)))
            worst_mean = min(worst_mean, sum(records) / len(records))
    chosen = scaled(oob_gain, centre_rc, centre_delay, typical_peaks, peaks)
    peak1 = peaks[0] * chosen.real.a1
    peak2 = peaks[1] * chosen.real.k21 * chosen.real.a1 / chosen.loop.k1
    return SweepRow(chosen, worst[0], worst[1], typical_sqnr, peak1, peak2, worst_mean)


def best(rows):
    """Highest worst-case SQNR over the grid."""
    if not rows:
        raise RuntimeError("empty sweep")
    return max(rows, key=lambda row: row.worst_sqnr)


def keep_or_replace(rows, current, margin_db=1.0):
    """The current design point unless another beats its worst SQNR by more than margin_db."""
    incumbent = [row for row in rows
                 if (row.design.oob_gain, row.design.centre_rc, row.design.centre_delay) == current]
    if len(incumbent) != 1:
        raise RuntimeError(f"design point {current} is not exactly once in the sweep")
    challenger = best(rows)
    if challenger.worst_sqnr > incumbent[0].worst_sqnr + margin_db:
        return challenger
    return incumbent[0]
