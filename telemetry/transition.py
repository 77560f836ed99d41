# ------------------------------------------------------------------------------
# transition.py   charge per DAC transition into the first integrator
# ------------------------------------------------------------------------------
"""Signoff command bench: python3 -m telemetry.transition

The comparator, feedback_dac and integrator_first run a fixed pattern of forced
decisions. Each period's output step of integrator_first is fitted to the old
decision, the new decision, whether they differ, and a constant (see Fit for
two more terms). The transition term is printed as a time of full-scale DAC
current, positive when every transition adds the charge that a decision of 1
delivers. Other benches take the same fit from measure().

python3 -m telemetry.transition bound derives the project's limit on that time
from the ideal loop.
"""

import os
import subprocess
import sys
from dataclasses import dataclass, replace

import numpy as np

from . import kit, loop, netlist, sizing, spectrum

PERIOD = 195.3125e-9
RAMP = 200e-9
FIRST_EDGE = 400e-9
SETTLE = 24                       # alternating periods before the fitted ones
SAMPLE_LEAD = 2e-9                # sample instant before each rising edge
INPUT_LEAD = PERIOD / 4           # comparator input change before the edge
DRIVE = 0.1                       # V differential at the comparator input

RESIDUAL_LIMIT = 1e-4             # of the full-scale step

# held decisions of the fitted periods: sum zero, running sum within +-2
PATTERN = "1101000010111000111001001011001101011101010000111001110001110100"


class FitError(ValueError):
    """The samples or decisions cannot be fitted."""


class SimulationError(RuntimeError):
    """ngspice failed on the bench's deck."""


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    """Terms of one period's output step, in volts, for decisions of +-1.

    Besides the old and new decisions, whether they differ and a constant, the
    step depends on the decision before the old one (the part of a DAC step
    that settles after the next sample) and on the output level (the
    integrator's leak). Both are odd in the data, but left out of the fit they
    leak into the transition term by some picoseconds.
    """
    old: float
    new: float
    transition: float
    constant: float
    earlier: float
    level: float                  # per volt of output
    residual: float               # rms of the steps left unexplained
    steps: int

    @property
    def full_scale(self):
        """All the step that a decision of 1 held throughout causes."""
        return self.earlier + self.old + self.new

    def transition_time(self, period):
        return self.transition / self.full_scale * period


def decisions(held):
    """Checked copy of 0/1 decisions as +-1."""
    array = np.asarray(held)
    if array.ndim != 1 or array.dtype.kind not in "biuf":
        raise FitError(f"decisions must be a row of 0 and 1, got {array.dtype} of shape {array.shape}")
    bad = np.flatnonzero((array != 0) & (array != 1))
    if len(bad):
        raise FitError(f"decision {array[bad[0]]!r} at period {bad[0]} is not 0 or 1")
    return 2.0 * array.astype(float) - 1.0


def fit(samples, held):
    """Least-squares fit of the steps between samples.

    samples[k] is taken while decision held[k] drives the DAC, so the step
    from samples[k] to samples[k + 1] sees held[k] before its DAC edge and
    held[k + 1] after it. The first sample only gives the earlier decision.
    """
    values = np.asarray(samples, dtype=float)
    levels = decisions(held)
    if values.ndim != 1 or values.shape != levels.shape:
        raise FitError(f"{values.size} samples against {levels.size} decisions")
    if not np.all(np.isfinite(values)):
        raise FitError("samples hold non-finite values")

    earlier = levels[:-2]
    old = levels[1:-1]
    new = levels[2:]
    changed = (old != new).astype(float)
    columns = np.column_stack([old, new, changed, np.ones_like(old), earlier, values[1:-1]])
    steps = len(old)
    if steps <= columns.shape[1]:
        raise FitError(f"{steps} steps for {columns.shape[1]} unknowns")
    if not changed.any():
        raise FitError("the decisions hold no transition")
    if changed.all():
        raise FitError("the decisions hold no run of equal bits")
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise FitError("the decisions do not separate the terms of the fit")

    step = np.diff(values)[1:]
    terms, *_ = np.linalg.lstsq(columns, step, rcond=None)
    residual = float(np.sqrt(np.mean((step - columns @ terms) ** 2)))
    result = Fit(*map(float, terms), residual, steps)
    if result.residual > RESIDUAL_LIMIT * abs(result.full_scale):
        raise FitError(f"residual {result.residual:.3e} V against a full-scale step of "
                       f"{result.full_scale:.3e} V: the steps do not follow the decisions")
    return result


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def held_decisions():
    """Decisions in force at every sample, settling periods first."""
    bits = [int(bit) for bit in PATTERN]
    levels = np.cumsum(2 * np.array(bits) - 1)
    if levels[-1] != 0 or np.max(np.abs(levels)) > 2:
        raise FitError("the pattern's running sum leaves +-2")
    return [1, 0] * (SETTLE // 2) + bits


def sample_times(count):
    return FIRST_EDGE + np.arange(1, count + 1) * PERIOD - SAMPLE_LEAD


def input_source(held, sign):
    """PWL corners of one comparator input.

    The decision made at rising edge k drives the DAC from the next falling
    edge and is held at sample k, just before rising edge k + 1, so the input
    for held[k] is set a quarter period before rising edge k.
    """
    def level(bit):
        return 0.9 + sign * (DRIVE / 2 if bit else -DRIVE / 2)

    corners = [(0.0, 0.0), (RAMP, level(held[0]))]
    for index in range(1, len(held)):
        if held[index] != held[index - 1]:
            change = FIRST_EDGE + index * PERIOD - INPUT_LEAD
            corners += [(change, level(held[index - 1])), (change + 1e-9, level(held[index]))]
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in corners)


def second_dac_load(text):
    """Rd2 of integrator_second, the chain of units from its port net D2P to XP."""
    circuit = netlist.subcircuit(text, "integrator_second")
    model = netlist.resistor_line(circuit, "D2P", "XP")[0].model
    if "res_high_po" not in model.lower():
        raise netlist.NetlistError(f"Rd2 of integrator_second is a {model}, not a res_high_po")
    return model, netlist.line_units(circuit, "D2P", "XP", model.lower())


def second_dac_line(text):
    """Subcircuit rd2_line a b body: Rd2 as drawn, for the benches that load a DAC output with it."""
    model, lengths = second_dac_load(text)
    lines = ["* Rd2 of integrator_second", ".subckt rd2_line a b body"]
    lines += netlist.chain_lines("r", "a", "b", "body", model, lengths)
    return "\n".join(lines + [".ends rd2_line"]) + "\n"


# wire loads of the top level, for the benches that rebuild part of it
OUTPUT_LOADS = """* wire loads of the top level
cw1p   out1p 0 15f
cw1n   out1n 0 15f
"""
SWITCH_LOADS = """cwd1p  d1p   0 20f
cwd1n  d1n   0 20f
cwd2p  d2p   0 20f
cwd2n  d2n   0 20f
cwq    q     0 10f
cwqb   qb    0 10f
cdout  dout  0 50f
"""


# bench sources, formatted with the timing of the deck that takes them
REFERENCES = """* supply and references ramp together
vsupply vsup 0 pwl(0 0 {ramp} {{vdd}})
rsupply vsup vdd 1
vrefp   refp_src 0 pwl(0 0 {ramp} 1.3)
rrefp   refp_src refp 100
vrefn   refn_src 0 pwl(0 0 {ramp} 0.5)
rrefn   refn_src refn 100
"""
CLOCK = """* clock, 1 ns edges through 100 ohm
vclock clk_src 0 pulse(0 {{vdd}} {first_edge} 1n 1n {half_period} {period})
rclock clk_src clk 100
"""


DECK = """* transition: comparator, feedback_dac and integrator_first, forced decisions
.include {header}
.include {cells}

* The project's reltol of 1e-3 moves edge times by tens of picoseconds, as much
* as the term measured here. At 1e-5 and 1e-6 the term agrees within 0.1 ps.
* KLU and a 1 ns step limit read the term of the default solver at 0.2 ns
* within 0.02 ps at tt and 0.3 ps at ss_cold, in a third of the time.
.option reltol={reltol} klu

xbias  ib ib1 ib2 vdd vdd 0                          bias
xint1  vinp vinn d1p d1n out1p out1n cm ib1 vdd 0   integrator_first
xcmp   cmpp cmpn clk vdd q qb dout vdd 0             comparator
xdac   q qb vdd refp refn d1n d1p d2n d2p vdd 0      feedback_dac

{rd2_line}
{wire_loads}
* second DAC into Rd2 and a bench VCM
xrd2p  d2p cm2 0 rd2_line
xrd2n  d2n cm2 0 rd2_line
vcm2   cm2_src 0 pwl(0 0 {ramp} 0.9)
rcm2   cm2_src cm2 100

{references}vcm     cm_src 0 pwl(0 0 {ramp} 0.9)
rcm     cm_src cm 100
ibias   0 ib pwl(0 0 {ramp} 10u)
rbias   ib 0 10meg

* integrator input at VCM, 1 kohm per side
rvinp  cm vinp 1k
rvinn  cm vinn 1k

* forced decisions through 1 kohm per side
vcmpp  cmpp_src 0 pwl({drive_p})
rcmpp  cmpp_src cmpp 1k
vcmpn  cmpn_src 0 pwl({drive_n})
rcmpn  cmpn_src cmpn 1k

{clock}
.tran 0.05n {stop} 0 {max_step}

.control
set num_threads=1
set wr_singlescale
save v(out1p) v(out1n) v(q) v(qb)
run
wrdata {data} v(out1p) v(out1n) v(q) v(qb)
.endc

.end
"""


def deck(header, cells, text, folder, held, reltol=1e-5, max_step=1e-9):
    stop = sample_times(len(held))[-1] + 4 * SAMPLE_LEAD
    timing = dict(ramp=f"{RAMP:.6e}", first_edge=f"{FIRST_EDGE:.6e}", period=f"{PERIOD:.6e}",
                  half_period=f"{PERIOD / 2 - 1e-9:.6e}")
    return DECK.format(
        header=header, cells=cells, rd2_line=second_dac_line(text), stop=f"{stop:.6e}",
        drive_p=input_source(held, 1), drive_n=input_source(held, -1),
        data=os.path.join(folder, "transition.txt"), reltol=f"{reltol:g}", max_step=f"{max_step:.3g}",
        wire_loads=OUTPUT_LOADS + SWITCH_LOADS, references=REFERENCES.format(**timing),
        clock=CLOCK.format(**timing), **timing)


def read_samples(path, held, vdd):
    """Differential output at each sample instant, after checking the decisions."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5 or len(data) < 2:
        raise FitError(f"{path}: expected 5 columns of a transient, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise FitError(f"{path}: time runs backwards")
    instants = sample_times(len(held))
    if instants[-1] > time[-1]:
        raise FitError(f"{path}: the run ends before the last sample")
    output = np.interp(instants, time, data[:, 1] - data[:, 2])
    q = np.interp(instants, time, data[:, 3])
    qb = np.interp(instants, time, data[:, 4])
    for index, bit in enumerate(held):
        high, low = (q[index], qb[index]) if bit else (qb[index], q[index])
        if high < 0.9 * vdd or low > 0.1 * vdd:
            raise FitError(f"Q and QB at {q[index]:.2f} and {qb[index]:.2f} V at sample {index}, "
                           f"not the forced decision {bit}")
    return output


def samples(folder, header, cells, vdd, reltol=1e-5, max_step=1e-9):
    """Differential output of integrator_first at every sample instant."""
    with open(cells) as handle:
        text = handle.read()

    held = held_decisions()
    path = os.path.join(folder, "transition.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, cells, text, folder, held, reltol, max_step))
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "transition.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise SimulationError(f"ngspice failed on {path}")

    return read_samples(os.path.join(folder, "transition.txt"), held, vdd)


def measure(folder, header, cells, vdd, reltol=1e-5, max_step=1e-9):
    """Fit of the bench's fitted periods, simulated in folder."""
    return fit(samples(folder, header, cells, vdd, reltol, max_step)[SETTLE:], held_decisions()[SETTLE:])


def run():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = os.environ["SIGNOFF_NETLIST"]

    try:
        output = samples(folder, header, cells, vdd)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    result = fit(output[SETTLE:], held_decisions()[SETTLE:])
    print(f"transition_ps = {1e12 * result.transition_time(PERIOD):.2f}")
    print(f"old_mv = {1e3 * result.old:.4f}")
    print(f"new_mv = {1e3 * result.new:.4f}")
    print(f"earlier_uv = {1e6 * result.earlier:.2f}")
    print(f"level_uv_per_v = {1e6 * result.level:.2f}")
    print(f"constant_uv = {1e6 * result.constant:.2f}")
    print(f"residual_uv = {1e6 * result.residual:.2f}")
    print(f"output_peak_mv = {1e3 * np.max(np.abs(output[SETTLE:])):.1f}")
    return 0


# ------------------------------------------------------------------------------
# Bound from the ideal loop
# ------------------------------------------------------------------------------

HD2_LIMIT = -90.0                 # dBc
BOUND_POINTS = 2**18
BOUND_LEVELS = (-6.2, -6.0, -5.8)
BOUND_STEP_PS = 1.0


def corner_conditions(design, line_delays):
    """Loop conditions at each corner of the limits, at the mean edge delay."""
    cases = []
    for corner in kit.CORNERS:
        spread = kit.rc_ratio(corner)
        first, second = loop.extras(line_delays, spread)
        cases.append(loop.Conditions(spread * design.centre_rc, sum(loop.EDGE_DELAYS) / 2, first, second))
    return cases


def worst_hd2(real, cases, transition_ps, points=BOUND_POINTS, levels=BOUND_LEVELS):
    """Highest HD2 over the cases, the levels and both signs of the transition time."""
    cycles = spectrum.tone_cycles(points)
    worst = -np.inf
    for conditions in cases:
        for sign in (1, -1):
            case = replace(conditions, transition=sign * transition_ps * 1e-12 * loop.CLOCK_HZ)
            for level in levels:
                amplitude = loop.FULL_SCALE * 10 ** (level / 20)
                bits = loop.simulate(real, loop.tone(points, amplitude, cycles), case).bits
                worst = max(worst, spectrum.harmonic_dbc(2.0 * bits - 1.0, cycles, 2))
    return worst


def bound(real, cases, limit=HD2_LIMIT, step_ps=BOUND_STEP_PS, stop_ps=100.0):
    """Largest transition time on a grid below the first that exceeds the limit."""
    if worst_hd2(real, cases, 0.0) > limit:
        raise FitError(f"HD2 exceeds {limit} dBc with no transition charge")
    rows = []
    time = step_ps
    while time <= stop_ps:
        hd2 = worst_hd2(real, cases, time)
        rows.append((time, hd2))
        if hd2 > limit:
            return time - step_ps, rows
        time += step_ps
    raise FitError(f"HD2 stays below {limit} dBc up to {stop_ps} ps")


def main(argv):
    try:
        if argv[1:] == ["bound"]:
            design = sizing.chosen_design()
            limit, rows = bound(design.real, corner_conditions(design, sizing.line_delays()))
            for time, hd2 in rows:
                print(f"{time:5.1f} ps   HD2 {hd2:6.1f} dBc")
            print(f"bound_ps = {limit:.1f}")
            return 0
        if argv[1:]:
            print("usage: python3 -m telemetry.transition [bound]", file=sys.stderr)
            return 2
        return run()
    except (FitError, netlist.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"transition: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
