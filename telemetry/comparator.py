# ------------------------------------------------------------------------------
# comparator.py   comparator and feedback DAC figures for the loop model
# ------------------------------------------------------------------------------
"""Signoff command bench: python3 -m telemetry.comparator

The comparator's two thresholds, after a decision of 0 and after a decision
of 1, are found by successive approximation in one transient, once in the
bench's mismatch sample and once with mismatch off. A second transient, with
mismatch off, steps the input down a log grid of amplitudes with every
decision changing, and times the SR latch and the first DAC's output from each
rising clock edge. The same run gives the settled DAC levels, with
integrator_first and the Rd2 resistors as the DAC loads. The switch resistance
comes from a DC solution of feedback_dac alone, at each decision.

Both transients run at reltol=1e-4. Between time steps of 0.5 and 10 ns, or
reltol between 1e-4 and 1e-6, the offset of a mismatch sample still moves by
about 20 uV, while the nominal thresholds stay within 0.1 uV of zero.
"""

import os
import re
import subprocess
import sys
import warnings
from dataclasses import dataclass, fields

import numpy as np

from . import netlist, transition

PERIOD = transition.PERIOD
RAMP = transition.RAMP
FIRST_EDGE = transition.FIRST_EDGE
SAMPLE_LEAD = 2e-9                # readings before each rising edge
INPUT_LEAD = PERIOD / 4           # input change before each rising edge
MAX_STEP = 2e-9

# threshold search
SEARCH_STEPS = 20                 # trials after each previous decision
FIRST_STEP = 16e-3                # V, the trials reach twice this from zero
PRESET = 50e-3                    # V, input of the periods that set the previous decision
UPDATE_DELAY = 20e-9              # after the falling edge
UPDATE_WIDTH = 20e-9
RESOLUTION = 1e-6                 # V, widest bracket accepted
DISORDER = 1e-6                   # V, overlap of the 0 and 1 trials accepted

# delay sweep
AMPLITUDES = np.logspace(-6, -1, 11)
WARM_PERIODS = 6
WARM_DRIVE = 0.1
LEAST_CURRENT = 1e-7              # A, through a DAC switch for its resistance


class MeasureError(ValueError):
    """A waveform does not give the figure asked of it."""


class SimulationError(RuntimeError):
    """ngspice failed on a deck."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    """Comparator and feedback DAC at one corner, in volts, seconds and ohms.

    The input is v(INP) - v(INN) at the sources, each behind 1 kohm. After a
    decision of 0 the decision is 1 above offset_v + hysteresis_v, and after a
    decision of 1 it stays 1 above offset_v - hysteresis_v, so a positive
    hysteresis favours the previous decision. A decision of 1 (Q high) drives
    v(D1P) - v(D1N) negative.

    The delay curves are taken with mismatch off, delay_input_v beyond the
    nominal threshold, for a decision that changes: rise from 0 to 1, fall
    from 1 to 0. Each time runs from CLK crossing VDD/2 to the first
    DAC's output crossing zero, or for latch_delay_s to the later SR latch
    output crossing VDD/2 (the later of both directions). A point that is not
    decided by the falling edge after its rising edge is NaN. resolve_v is the
    least amplitude of the grid from which every larger one is decided in time.
    """
    offset_v: float
    offset_nominal_v: float
    hysteresis_v: float
    resolve_v: float
    delay_input_v: np.ndarray
    delay_s: np.ndarray
    delay_rise_s: np.ndarray
    delay_fall_s: np.ndarray
    latch_delay_s: np.ndarray
    dac1_one_v: float
    dac1_zero_v: float
    dac2_one_v: float
    dac2_zero_v: float
    switch_ohm: float

    def scalars(self):
        return {item.name: getattr(self, item.name) for item in fields(self)
                if not isinstance(getattr(self, item.name), np.ndarray)}

    def curves(self):
        return {item.name: getattr(self, item.name) for item in fields(self)
                if isinstance(getattr(self, item.name), np.ndarray)}


# ------------------------------------------------------------------------------
# Waveform readers
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Time and the given number of columns written by wrdata."""
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            data = np.loadtxt(path, ndmin=2)
        except (ValueError, UserWarning) as error:
            raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != columns + 1 or len(data) < 2:
        raise MeasureError(f"{path}: expected {columns + 1} columns of a transient, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1:]


def crossing(time, values, level, start, stop, direction):
    """First time in (start, stop) at which values cross level, upwards for a
    positive direction and downwards for a negative one, or None."""
    shifted = np.asarray(values, dtype=float) - level
    if direction > 0:
        hits = np.flatnonzero((shifted[:-1] <= 0) & (shifted[1:] > 0))
    else:
        hits = np.flatnonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))
    times = time[hits] - shifted[hits] * (time[hits + 1] - time[hits]) / (shifted[hits + 1] - shifted[hits])
    times = times[(times > start) & (times < stop)]
    return float(times[0]) if len(times) else None


def decisions_at(time, q, qb, instants, vdd):
    """Decisions held by Q and QB at the instants, 1 for Q high."""
    high = np.interp(instants, time, q)
    low = np.interp(instants, time, qb)
    ones = (high > 0.9 * vdd) & (low < 0.1 * vdd)
    zeros = (high < 0.1 * vdd) & (low > 0.9 * vdd)
    if not np.all(ones | zeros):
        index = np.flatnonzero(~(ones | zeros))[0]
        raise MeasureError(f"Q and QB at {high[index]:.3f} and {low[index]:.3f} V at "
                           f"{instants[index] * 1e9:.2f} ns hold no decision")
    return ones.astype(int)


def edge_times(count):
    """Nominal rising clock edges."""
    return FIRST_EDGE + np.arange(count) * PERIOD


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

def threshold(inputs, decisions, resolution=RESOLUTION):
    """Middle of the bracket between the highest input decided 0 and the lowest decided 1."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape:
        raise MeasureError(f"{inputs.size} inputs against {decisions.size} decisions")
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("inputs hold non-finite values")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")

    zeros = inputs[decisions == 0]
    ones = inputs[decisions == 1]
    if not len(zeros) or not len(ones):
        decided = 1 if len(ones) else 0
        raise MeasureError(f"every trial was decided {decided}: the threshold lies outside the search")
    low = float(np.max(zeros))
    high = float(np.min(ones))
    if low - high > DISORDER:
        raise MeasureError(f"a 0 at {low * 1e3:.4f} mV lies above a 1 at {high * 1e3:.4f} mV")
    if high - low > resolution:
        raise MeasureError(f"the threshold is bracketed only within {(high - low) * 1e6:.2f} uV")
    return (low + high) / 2


def trial_edges(previous, steps=SEARCH_STEPS):
    """Edge numbers of the trials after a decision of 0 or 1.

    Each block of four periods holds a preset to 0, a trial after 0, a preset
    to 1 and a trial after 1.
    """
    return 4 * np.arange(steps) + (1 if previous == 0 else 3)


def read_search(path, vdd, steps=SEARCH_STEPS):
    """Thresholds after a decision of 0 and after a decision of 1."""
    time, table = read_table(path, 3)
    diff, q, qb = table.T
    if time[-1] < edge_times(4 * steps)[-1] + PERIOD - SAMPLE_LEAD:
        raise MeasureError(f"{path}: the run ends before the last trial is decided")

    thresholds = []
    for previous in (0, 1):
        edges = edge_times(4 * steps + 1)[trial_edges(previous, steps)]
        before = decisions_at(time, q, qb, edges - SAMPLE_LEAD, vdd)
        if np.any(before != previous):
            index = np.flatnonzero(before != previous)[0]
            raise MeasureError(f"{path}: the preset before trial {index} left a {before[index]}, not a {previous}")
        inputs = np.interp(edges - SAMPLE_LEAD, time, diff)
        decided = decisions_at(time, q, qb, edges + PERIOD - SAMPLE_LEAD, vdd)
        thresholds.append(threshold(inputs, decided))
    return tuple(thresholds)


def offset_and_hysteresis(after_zero, after_one):
    return (after_zero + after_one) / 2, (after_zero - after_one) / 2


# ------------------------------------------------------------------------------
# Delay sweep
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    """Input, intended decision and amplitude of every period of the sweep."""
    inputs: np.ndarray
    decisions: np.ndarray
    amplitudes: np.ndarray

    @property
    def timed(self):
        """Periods of the sweep proper, between the warm-up and the closing pair."""
        return range(WARM_PERIODS, WARM_PERIODS + 2 * len(AMPLITUDES))


def sweep_schedule(after_zero=0.0, after_one=0.0):
    """Warm-up, each amplitude up to 1 and back to 0 from the thresholds, and a closing pair.

    Every decision changes, so each input is taken from the threshold after
    the opposite decision.
    """
    amplitudes = [WARM_DRIVE] * WARM_PERIODS + [value for value in AMPLITUDES[::-1] for _ in (1, 0)] + [WARM_DRIVE] * 2
    decisions = [1, 0] * (len(amplitudes) // 2)
    inputs = [after_zero + amplitude if decision else after_one - amplitude
              for amplitude, decision in zip(amplitudes, decisions)]
    return Schedule(np.array(inputs), np.array(decisions), np.array(amplitudes))


def sweep_source(inputs):
    """PWL corners of the differential input, each value set a quarter period before its edge."""
    corners = [(0.0, inputs[0])]
    for index in range(1, len(inputs)):
        change = FIRST_EDGE + index * PERIOD - INPUT_LEAD
        corners += [(change, inputs[index - 1]), (change + 1e-9, inputs[index])]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in corners)


@dataclass(frozen=True)
class Timing:
    latch: float                  # s from the clock edge, NaN when not decided in time
    dac: float


def decision_timing(time, waves, edge, decision, vdd):
    """Latch and DAC times of one decision from its clock crossing at edge.

    waves holds clk, sq, sqb and the first DAC's differential output. The latch
    must settle before the falling edge and the DAC before the next falling edge.
    """
    direction = 1 if decision else -1
    settle = [crossing(time, waves["sq"], vdd / 2, edge, edge + PERIOD / 2, direction),
              crossing(time, waves["sqb"], vdd / 2, edge, edge + PERIOD / 2, -direction)]
    dac = crossing(time, waves["dac1"], 0.0, edge, edge + PERIOD, -direction)
    latch = np.nan if None in settle else max(settle) - edge
    return Timing(latch, np.nan if dac is None else dac - edge)


def resolve_amplitude(amplitudes, decided):
    """Least amplitude from which every larger one is decided in time."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if amplitudes.shape != decided.shape or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must rise and match the decisions")
    if not decided[-1]:
        raise MeasureError(f"the largest amplitude, {amplitudes[-1] * 1e3:.1f} mV, is not decided in time")
    missed = np.flatnonzero(~decided)
    return float(amplitudes[missed[-1] + 1] if len(missed) else amplitudes[0])


def worse(first, second):
    """Larger of two curves point by point, NaN where either is NaN."""
    return np.where(np.isnan(first) | np.isnan(second), np.nan, np.fmax(first, second))


def switch_resistance(drops, currents):
    """Largest on resistance of the conducting switches, from drops and currents."""
    drops = np.asarray(drops, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if drops.shape != currents.shape or not drops.size:
        raise MeasureError("drops and currents must pair up")
    if np.any(np.abs(currents) < LEAST_CURRENT):
        raise MeasureError(f"a switch carries {np.min(np.abs(currents)) * 1e9:.1f} nA, too little to read")
    resistances = drops / currents
    if not np.all(np.isfinite(resistances)) or np.any(resistances <= 0):
        raise MeasureError("a switch drop runs against its current")
    return float(np.max(resistances))


# DAC outputs and the reference each takes for a decision of 1
OUTPUTS = (("d1n", "refp"), ("d1p", "refn"), ("d2n", "refp"), ("d2p", "refn"))
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(log):
    """Values that ngspice printed as name = value."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_switches(log):
    """Largest switch resistance from the drops and currents printed at both decisions."""
    values = printed(log)
    drops, currents = [], []
    for decision in (1, 0):
        for net, _ in OUTPUTS:
            for name, column in ((f"drop_{net}_{decision}", drops), (f"current_{net}_{decision}", currents)):
                if name not in values:
                    raise MeasureError(f"{name} missing from the switch log")
                column.append(values[name])
    return switch_resistance(drops, currents)


SWEEP_COLUMNS = ("clk", "q", "qb", "sq", "sqb", "d1p", "d1n", "d2p", "d2n")


def read_sweep(path, vdd, schedule):
    """Delay curves and DAC levels from the sweep run."""
    time, table = read_table(path, len(SWEEP_COLUMNS))
    waves = dict(zip(SWEEP_COLUMNS, table.T))
    waves["dac1"] = waves["d1p"] - waves["d1n"]
    waves["dac2"] = waves["d2p"] - waves["d2n"]

    nominal = edge_times(len(schedule.inputs) + 1)
    if time[-1] < nominal[-1] - SAMPLE_LEAD:
        raise MeasureError(f"{path}: the run ends before the last decision")
    edges = []
    for index in range(len(schedule.inputs)):
        edge = crossing(time, waves["clk"], vdd / 2, nominal[index] - INPUT_LEAD, nominal[index] + INPUT_LEAD, 1)
        if edge is None:
            raise MeasureError(f"{path}: no rising clock edge near {nominal[index] * 1e9:.1f} ns")
        edges.append(edge)

    # The common mode of integrator_first's virtual grounds takes some 20
    # periods to settle from the ramp, so the DAC is read at the closing pair.
    instants = nominal[-2:] - SAMPLE_LEAD
    held = decisions_at(time, waves["q"], waves["qb"], instants, vdd)
    expected = schedule.decisions[-2:]
    if not np.array_equal(held, expected):
        raise MeasureError(f"{path}: the closing periods left decisions {held.tolist()}, not {expected.tolist()}")
    levels = {}
    for instant, decision in zip(instants, held):
        levels[("dac1", decision)] = float(np.interp(instant, time, waves["dac1"]))
        levels[("dac2", decision)] = float(np.interp(instant, time, waves["dac2"]))

    # one rise and one fall for each amplitude
    rise = {}
    fall = {}
    for index in schedule.timed:
        decision = schedule.decisions[index]
        timing = decision_timing(time, waves, edges[index], decision, vdd)
        (rise if decision else fall)[schedule.amplitudes[index]] = timing
    amplitudes = np.sort(np.array(list(rise)))
    rises = [rise[amplitude] for amplitude in amplitudes]
    falls = [fall[amplitude] for amplitude in amplitudes]
    delay_rise = np.array([timing.dac for timing in rises])
    delay_fall = np.array([timing.dac for timing in falls])
    latch = worse(np.array([timing.latch for timing in rises]), np.array([timing.latch for timing in falls]))
    decided = ~np.isnan(delay_rise) & ~np.isnan(delay_fall) & ~np.isnan(latch)

    return dict(
        resolve_v=resolve_amplitude(amplitudes, decided),
        delay_input_v=amplitudes,
        delay_s=worse(delay_rise, delay_fall),
        delay_rise_s=delay_rise,
        delay_fall_s=delay_fall,
        latch_delay_s=latch,
        dac1_one_v=levels[("dac1", 1)],
        dac1_zero_v=levels[("dac1", 0)],
        dac2_one_v=levels[("dac2", 1)],
        dac2_zero_v=levels[("dac2", 0)])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

SUPPLIES = "\n" + transition.REFERENCES + """vcm2    cm2_src 0 pwl(0 0 {ramp} 0.9)
rcm2    cm2_src cm2 100

* comparator input through 1 kohm per side
vcmin   cmin 0 pwl(0 0 {ramp} 0.9)
bcmpp   cmpp_src 0 v = v(cmin) + v(diff) / 2
bcmpn   cmpn_src 0 v = v(cmin) - v(diff) / 2
rcmpp   cmpp_src cmpp 1k
rcmpn   cmpn_src cmpn 1k

""" + transition.CLOCK

SEARCH_DECK = """* comparator thresholds after a decision of 0 and of 1
* ngspice keeps the first seed it reads, so this one goes ahead of the header's.
.option seed={seed}
.include {header}
.include {cells}
{rd2_line}.param MC_MM_SWITCH={mismatch}

* At the header's reltol=1e-3 the latch decision follows the time step. With
* 0.5 ns steps the thresholds after a 0 and after a 1 lie 9 mV apart, and with
* 2 ns steps a 50 mV preset no longer flips the latch.
.option reltol=1e-4

* The comparator comes first, so that its mismatch sample does not depend on
* what else the deck holds.
xcmp   cmpp cmpn clk vdd q qb dout vdd 0             comparator
xdac   q qb vdd refp refn d1n d1p d2n d2p vdd 0      feedback_dac

* wire loads of the top level
{switch_loads}
* both DACs into Rd2 and a bench VCM
xrd1p  d1p cm2 0 rd2_line
xrd1n  d1n cm2 0 rd2_line
xrd2p  d2p cm2 0 rd2_line
xrd2n  d2n cm2 0 rd2_line
{supplies}
* schedule of every four periods: preset to 0, trial, preset to 1, trial
vpreset0 preset0 0 pulse(0 1 {preset0} 1n 1n {hold} {block})
vtrial0  trial0  0 pulse(0 1 {trial0} 1n 1n {hold} {block})
vpreset1 preset1 0 pulse(0 1 {preset1} 1n 1n {hold} {block})
vtrial1  trial1  0 pulse(0 1 {trial1} 1n 1n {hold} {block})
vupdate0 update0 0 pulse(0 1 {update0} 1n 1n {update_width} {block})
vupdate1 update1 0 pulse(0 1 {update1} 1n 1n {update_width} {block})

* search states, stepped against each trial's decision by half the last step
cstate0 state0 0 1
rstate0 state0 0 1e12
bstate0 0 state0 i = -{rate} * v(update0) * (v(q) - v(qb)) / {{vdd}} * exp(-0.69314718 * (time - {update0}) / {block})
cstate1 state1 0 1
rstate1 state1 0 1e12
bstate1 0 state1 i = -{rate} * v(update1) * (v(q) - v(qb)) / {{vdd}} * exp(-0.69314718 * (time - {update1}) / {block})
bdiff   diff 0 v = {preset} * (v(preset1) - v(preset0)) + v(trial0) * v(state0) + v(trial1) * v(state1)

.tran 0.1n {stop} 0 {max_step}

.control
set num_threads=1
set wr_singlescale
save v(diff) v(q) v(qb)
run
wrdata {data} v(diff) v(q) v(qb)
.endc

.end
"""

SWEEP_DECK = """* comparator delay against input amplitude, and DAC levels
.include {header}
.include {cells}
{rd2_line}.param MC_MM_SWITCH=0

* the latch decision needs the tighter tolerance, as in the threshold search
.option reltol=1e-4

xcmp   cmpp cmpn clk vdd q qb dout vdd 0             comparator
xdac   q qb vdd refp refn d1n d1p d2n d2p vdd 0      feedback_dac
xbias  ib ib1 ib2 vdd vdd 0                          bias
xint1  vinp vinn d1p d1n out1p out1n cm ib1 vdd 0   integrator_first

{wire_loads}
* second DAC into Rd2 and a bench VCM
xrd2p  d2p cm2 0 rd2_line
xrd2n  d2n cm2 0 rd2_line
{supplies}
vcm    cm_src 0 pwl(0 0 {ramp} 0.9)
rcm    cm_src cm 100
ibias  0 ib pwl(0 0 {ramp} 10u)
rbias  ib 0 10meg

* integrator input at VCM, 1 kohm per side
rvinp  cm vinp 1k
rvinn  cm vinn 1k

vdiff  diff 0 pwl({drive})

.tran 0.1n {stop} 0 {max_step}

.control
set num_threads=1
set wr_singlescale
save {vectors}
run
wrdata {data} {vectors}
.endc

.end
"""

SWEEP_VECTORS = "v(clk) v(q) v(qb) v(xcmp.sq) v(xcmp.sqb) v(d1p) v(d1n) v(d2p) v(d2n)"


SWITCH_DECK = """* feedback DAC switches at DC, at each decision
.include {header}
.include {cells}
.param MC_MM_SWITCH=0
.param decision=1

* The drops are below a millivolt. The transients cannot give the currents,
* because the trapezoidal rule leaves the current into a capacitive node
* ringing by about a microampere.
.option reltol=1e-6 vntol=1e-9

xdac    q qb vdd refp refn d1n_sw d1p_sw d2n_sw d2p_sw vdd 0   feedback_dac
vq      q  0 {{decision * vdd}}
vqb     qb 0 {{(1 - decision) * vdd}}
vsupply vdd 0 {{vdd}}
vrefp   refp_src 0 1.3
rrefp   refp_src refp 100
vrefn   refn_src 0 0.5
rrefn   refn_src refn 100

* every output through an ammeter into Rd2 and a 0.9 V virtual ground
vcm2    cm2 0 0.9
{loads}

.control
set num_threads=1
op
{print_one}
alterparam decision=0
reset
op
{print_zero}
.endc

.end
"""


def common(header, cells, text):
    timing = dict(ramp=f"{RAMP:.6e}", first_edge=f"{FIRST_EDGE:.6e}", period=f"{PERIOD:.6e}",
                  half_period=f"{PERIOD / 2 - 1e-9:.6e}")
    return dict(header=header, cells=cells, rd2_line=transition.second_dac_line(text),
                supplies=SUPPLIES.format(**timing), max_step=f"{MAX_STEP:.6e}", **timing)


def search_deck(header, cells, text, data, seed, mismatch, steps=SEARCH_STEPS):
    block = 4 * PERIOD
    edges = edge_times(4)
    starts = edges - INPUT_LEAD
    updates = edges[[1, 3]] + PERIOD / 2 + UPDATE_DELAY
    return SEARCH_DECK.format(
        switch_loads=transition.SWITCH_LOADS, seed=int(seed), mismatch=int(mismatch), data=data, block=f"{block:.6e}",
        preset0=f"{starts[0]:.6e}", trial0=f"{starts[1]:.6e}", preset1=f"{starts[2]:.6e}", trial1=f"{starts[3]:.6e}",
        hold=f"{PERIOD - 1e-9:.6e}", update0=f"{updates[0]:.6e}", update1=f"{updates[1]:.6e}",
        update_width=f"{UPDATE_WIDTH:.6e}", rate=f"{FIRST_STEP / (UPDATE_WIDTH + 1e-9):.6e}",
        preset=f"{PRESET:.6e}", stop=f"{edge_times(4 * steps + 1)[-1]:.6e}",
        **common(header, cells, text))


def sweep_deck(header, cells, text, data, schedule):
    return SWEEP_DECK.format(
        wire_loads=transition.OUTPUT_LOADS + transition.SWITCH_LOADS, data=data, drive=sweep_source(schedule.inputs), vectors=SWEEP_VECTORS,
        stop=f"{edge_times(len(schedule.inputs) + 1)[-1]:.6e}", **common(header, cells, text))


def switch_deck(header, cells, text):
    loads = [transition.second_dac_line(text)]
    for net, _ in OUTPUTS:
        loads += [f"vs{net}   {net}_sw {net} 0", f"xr{net}   {net} cm2 0 rd2_line"]
    prints = {}
    for decision in (1, 0):
        lines = []
        for net, reference in OUTPUTS:
            if not decision:
                reference = "refn" if reference == "refp" else "refp"
            lines += [f"let drop_{net}_{decision} = v({reference}) - v({net})",
                      f"let current_{net}_{decision} = i(vs{net})",
                      f"print drop_{net}_{decision} current_{net}_{decision}"]
        prints[decision] = "\n".join(lines)
    return SWITCH_DECK.format(header=header, cells=cells, loads="\n".join(loads),
                              print_one=prints[1], print_zero=prints[0])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in folder and return its log."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or "error" in log.lower():
        raise SimulationError(f"ngspice failed on {path}")
    return log


def characterise(folder, header, cells, vdd, seed):
    """Comparator and DAC figures at the corner of header, simulated in folder."""
    with open(cells) as handle:
        text = handle.read()

    thresholds = {}
    for name, mismatch in (("search", 1), ("search_nominal", 0)):
        data = os.path.join(folder, name + ".txt")
        simulate(folder, name, search_deck(header, cells, text, data, seed, mismatch))
        thresholds[name] = read_search(data, vdd)
    offset, hysteresis = offset_and_hysteresis(*thresholds["search"])
    nominal, _ = offset_and_hysteresis(*thresholds["search_nominal"])

    schedule = sweep_schedule(*thresholds["search_nominal"])
    data = os.path.join(folder, "sweep.txt")
    simulate(folder, "sweep", sweep_deck(header, cells, text, data, schedule))
    figures = read_sweep(data, vdd, schedule)
    for value in figures.values():
        if isinstance(value, np.ndarray):
            value.flags.writeable = False

    switch = read_switches(simulate(folder, "switches", switch_deck(header, cells, text)))
    return Comparator(offset_v=offset, offset_nominal_v=nominal, hysteresis_v=hysteresis,
                      switch_ohm=switch, **figures)


def save_curves(result, path):
    curves = result.curves()
    header = " ".join(curves)
    np.savetxt(path, np.column_stack(list(curves.values())), fmt="%.6e", header=header)


def main(argv):
    if argv[1:]:
        print("usage: python3 -m telemetry.comparator", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        result = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              float(os.environ["SIGNOFF_VDD"]), int(os.environ["SIGNOFF_SEED"]))
        save_curves(result, os.path.join(folder, "comparator_delay.txt"))
    except (MeasureError, SimulationError, netlist.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in result.scalars().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
