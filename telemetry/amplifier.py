# ------------------------------------------------------------------------------
# amplifier.py   integrator OTA and passives for the behavioural model
# ------------------------------------------------------------------------------
"""Signoff command bench: python3 -m telemetry.amplifier first|second

One ngspice run characterises an integrator at the corner of SIGNOFF_HEADER,
on the cells of SIGNOFF_NETLIST, with its own next-stage load. The cell is
edited by net so that every branch into the summing nodes ends on a current
probe and the first-stage outputs are reachable from the bench. Differential
quantities follow e = v(XP) - v(XN) and v = v(OUTP) - v(OUTN), with v = +A e
in open loop. Resistances and capacitances are per side.
"""

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, fields

import numpy as np

from . import capacitance, kit, netlist

CLOCK_HZ = 5.12e6
BAND_LOW_HZ = 10.0
BAND_HIGH_HZ = 20e3

RESISTANCE_HZ = 1e3               # resistor lines read well below their RC corner
CAPACITANCE_HZ = 100e3
INPUT_CAPACITANCE_HZ = CLOCK_HZ

AC_START_HZ = 1.0
AC_STOP_HZ = 1e9
AC_PER_DECADE = 20
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 10e6
NOISE_PER_DECADE = 10
BAND_PER_DECADE = 50

TRANSFER_SPAN = 1.8               # V of differential drive either side
TRANSFER_STEP = 0.03              # each point needs gmin stepping in the kit's hsa mode
HELD_SPAN = 1.0
HELD_STEP = 0.005
LEAST_SWING = 0.3                 # V of e either side in the held sweep
SATURATED_SLOPE = 0.02            # of the transconductance, at the ends of the held sweep
FIT_POINTS = 9
CONDITION_LIMIT = 1e12
GAIN_AGREEMENT = 0.01             # AC against DC gain at the operating point
FIT_LIMIT = 0.2                   # fitted gain against the measured one

SIDES = ("P", "N")
SUMMING = ("XP", "XN")


class AmplifierError(ValueError):
    """A simulation failed or its output cannot be read."""


@dataclass(frozen=True)
class Stage:
    cell: str
    stage_outputs: tuple          # first-stage output nets, P side first
    bias_output: str              # bias cell port that feeds the cell


STAGES = {
    "first": Stage("integrator_first", ("AP", "AN"), "ib1"),
    "second": Stage("integrator_second", ("MIDP", "MIDN"), "ib2"),
}


@dataclass(frozen=True)
class Amplifier:
    stage: str
    temperature_c: float

    # OTA first stage with its outputs held, e in V, current in A
    first_stage_v: np.ndarray
    first_stage_a: np.ndarray
    transconductance_s: float
    tail_current_a: float

    # open-loop DC transfer, e and v in V
    transfer_v: np.ndarray
    transfer_out_v: np.ndarray
    dc_gain: float
    half_gain_v: float

    # small-signal gain v / e in the closed integrator
    response_hz: np.ndarray
    response: np.ndarray
    unity_hz: float
    gbw_hz: float                 # gain-bandwidth of the fitted lead-lag form
    zero_hz: float                # inf without a zero
    second_pole_hz: float
    fit_error: float              # largest |fit / measured - 1| in the fitted band
    input_capacitance_f: float

    # OTA input noise density at e, V/sqrt(Hz)
    noise_hz: np.ndarray
    noise_v: np.ndarray
    noise_band_v: float           # everything, referred to the input ports
    noise_ota_band_v: float       # the OTA alone, referred to the input ports

    # passives per side
    input_ohm: float
    dac_ohm: float
    capacitance_f: float
    zero_ohm: float
    dac_delay_s: float


# ------------------------------------------------------------------------------
# Netlist preparation
# ------------------------------------------------------------------------------

PROBES = {
    "input": ("PRB_INP", "PRB_INN"),
    "dac": ("PRB_DACP", "PRB_DACN"),
    "feedback": ("PRB_FBP", "PRB_FBN"),
}
BREAKS = ("PRB_BRKP", "PRB_BRKN")


def summing_node(device, net):
    nodes = [node for node in device.nodes if netlist.on_net(node, net)]
    if not nodes:
        raise netlist.NetlistError(f"{device.name} does not touch {net}")
    return nodes[0]


@dataclass(frozen=True)
class Surgery:
    ports: tuple                  # nets added to the cell's port list, in order
    input_lines: tuple            # devices of each side's input line
    dac_lines: tuple


def probed_netlist(text, stage):
    """Cell with every branch into XP/XN on a probe port, and the edited text."""
    circuit = netlist.subcircuit(text, stage.cell)
    if len(circuit.ports) != 10:
        raise netlist.NetlistError(f"{stage.cell} has {len(circuit.ports)} ports, expected 10")
    inputs, dacs = circuit.ports[0:2], circuit.ports[2:4]
    changes = {}

    def move(device, node, new):
        changes.setdefault(device.name, {})[node] = new

    input_lines, dac_lines = [], []
    for side, summing in enumerate(SUMMING):
        for port, probe, lines in ((inputs[side], PROBES["input"][side], input_lines),
                                   (dacs[side], PROBES["dac"][side], dac_lines)):
            line = netlist.resistor_line(circuit, port, summing)
            lines.append(line)
            move(line[-1], summing_node(line[-1], summing), probe)

    # integrating branch: its summing end on a probe, its output end on the break
    for side, (nets, output) in enumerate(capacitance.INTEGRATING[stage.cell]):
        summing = SUMMING[side]
        inner = [net for net in nets if net.upper() != summing]
        near = [device for device in netlist.between(circuit.devices, [summing], inner + [output])
                if device.name not in changes]
        far = netlist.between(circuit.devices, nets, [output])
        if not near or not any(capacitance.is_mim(device) or device.name[0].lower() == "c" for device in far):
            raise netlist.NetlistError(f"no integrating branch from {summing} to {output} in {stage.cell}")
        for device in near:
            move(device, summing_node(device, summing), PROBES["feedback"][side])
        for device in far:
            move(device, summing_node(device, output), BREAKS[side])

    # nothing resistive may reach the summing node past the probes
    for summing in SUMMING:
        for device in circuit.devices:
            if device.touches([summing]) and netlist.is_resistor(device) and device.name not in changes:
                raise netlist.NetlistError(f"{device.name} reaches {summing} in {stage.cell} outside the probed lines")

    for net in stage.stage_outputs:
        if not any(device.touches([net]) for device in circuit.devices):
            raise netlist.NetlistError(f"no first-stage output net {net} in {stage.cell}")
    existing = {node.upper() for device in circuit.devices for node in device.nodes}
    added = [*PROBES["input"], *PROBES["dac"], *PROBES["feedback"], *BREAKS]
    clash = existing & set(added)
    if clash:
        raise netlist.NetlistError(f"{stage.cell} already has nets {', '.join(sorted(clash))}")

    ports = (*SUMMING, *added, *stage.stage_outputs)
    edited = netlist.rewire(text, stage.cell, changes, list(ports))
    return edited, Surgery(ports, tuple(map(tuple, input_lines)), tuple(map(tuple, dac_lines)))


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

def device_line(device, name, nodes):
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    return " ".join([name, *nodes, device.model, parameters]).strip()


def silenced(device, name):
    """Control lines that take the noise out of one copied resistor."""
    if device.name[0].lower() == "r":
        return [f"alter @{name.lower()}[noisy]=0"]
    if device.model.lower().startswith("sky130_fd_pr__res_high_po"):
        return [f"alter @r.{name.lower()}.x0.{part}[noisy]=0" for part in ("rhead", "rbody")]
    raise netlist.NetlistError(f"cannot silence {device.name} ({device.model}) in the load")


def first_load(text):
    """R21 of integrator_second into its virtual ground, and the top-level wires.

    Returns the netlist lines and the control lines that silence R21, which
    belongs to the next stage.
    """
    circuit = netlist.subcircuit(text, "integrator_second")
    lines = ["* next stage: R21 into its virtual ground at VCM", "vground vground 0 0.9"]
    quiet = []
    for side, (port, summing, output) in enumerate(zip(circuit.ports[0:2], SUMMING, ("outp", "outn"))):
        line = netlist.resistor_line(circuit, port, summing)
        for number, device in enumerate(line):
            name = f"{device.name[0]}load{SIDES[side].lower()}{number}"
            nodes = []
            for node in device.nodes:
                if netlist.on_net(node, port):
                    nodes.append(output)
                elif netlist.on_net(node, summing):
                    nodes.append("vground")
                elif netlist.on_net(node, circuit.ports[9]):
                    nodes.append("0")
                else:
                    nodes.append(f"load{side}_{node}")
            lines.append(device_line(device, name, nodes))
            quiet += silenced(device, name)
    lines += ["* wires between the integrators", "cwirep outp 0 15f", "cwiren outn 0 15f"]
    return lines, quiet


SECOND_LOAD = """* comparator in reset, and the wires to it
xload outp outn 0 vdd q qb dout vdd 0 comparator
cdout dout 0 50f
cwirep outp 0 10f
cwiren outn 0 10f"""


def load(stage_name, text):
    if stage_name == "first":
        return first_load(text)
    return SECOND_LOAD.splitlines(), []


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Every input is an ideal drive, so the port voltages are the sources' own.
# The DC servo moves the inputs apart by the differential output, filtered far
# below 1 Hz. In the DC sweeps its capacitor is open, so the sweep source sets
# the output and the OTA input is read back. In the held sweep the output
# stays put, so the sweep source sets the input directly.
BENCH = """* amplifier: {cell} with probes on its summing nodes
.include {header}
.include {cells}

* The default tolerances leave microvolts of error in e, which is about the
* input swing of the whole linear range.
.option reltol=1e-6 vntol=1e-12 abstol=1e-15

vsupply vdd 0 {{vdd}}
vcm     cm_src 0 0.9
rcm     cm_src cm 100 noisy=0
ibias   0 ib 10u
rbias   ib 0 10meg noisy=0
xbias   ib ib1 ib2 vdd vdd 0 bias

xdut inp inn dacp dacn outp outn cm {bias} vdd 0 {probe_nodes} {cell}

* summing-node probes
vsinp prb_inp xp 0
vsinn prb_inn xn 0
vsdacp prb_dacp xp 0
vsdacn prb_dacn xn 0
vsfbp prb_fbp xp 0
vsfbn prb_fbn xn 0

* integrating branch: probe, then a drive in series at its output end
vsbrkp outn brkp_in 0
vsbrkn outp brkn_in 0
ebrkp  brkp_in prb_brkp brk 0 0.5
ebrkn  brkn_in prb_brkn brk 0 -0.5

* drives
vin     sig 0 dc 0 ac 0
vdac    dsig 0 dc 0 ac 0
vbrk    brk 0 dc 0 ac 0
eservo  servo_in 0 outn outp 0.5
rservo  servo_in servo 1e9 noisy=0
cservo  servo 0 1
einpa   inpa cm_src sig 0 0.5
einp    inp inpa servo 0 1
einna   inna cm_src sig 0 -0.5
einn    inn inna servo 0 -1
edacp   dacp cm_src dsig 0 0.5
edacn   dacn cm_src dsig 0 -0.5

* First-stage outputs, held only in the last sweep. A hold of a milliohm
* stalls the solver at ss_cold, and one ohm moves them by 30 uV at most.
rholdp  fsp holdp 1e15 noisy=0
rholdn  fsn holdn 1e15 noisy=0
vholdp  holdp 0 0
vholdn  holdn 0 0

{load}

.control
set num_threads=1
set wr_singlescale
set numdgt=12
{quiet}

* operating point
op
let out_p = v(outp)
let out_n = v(outn)
let fs_p = v(fsp)
let fs_n = v(fsn)
print out_p out_n fs_p fs_n
set hold_p = $&fs_p
set hold_n = $&fs_n

* three excitations of the summing-node branches
let vi = v(inp) - v(inn)
{ac_runs}

* noise
alter @vin[acmag] = 1
destroy all
noise v(outp,outn) vin dec {noise_per_decade} {noise_start} {noise_stop} 0
setplot previous
wrdata {prefix}_noise.txt inoise_spectrum onoise_spectrum
destroy all
noise v(outp,outn) vin dec {band_per_decade} {band_low} {band_high} 0
let band = inoise_total
print band
setplot previous
wrdata {prefix}_band.txt inoise_spectrum

* DC transfer through the servo
destroy all
dc vin {transfer_low} {transfer_high} {transfer_step}
let ein = v(xp) - v(xn)
let vout = v(outp) - v(outn)
wrdata {prefix}_transfer.txt ein vout

* first stage with its outputs held at the operating point
alter vholdp dc = $hold_p
alter vholdn dc = $hold_n
alter rholdp = 1
alter rholdn = 1
destroy all
dc vin {held_low} {held_high} {held_step}
let ein = v(xp) - v(xn)
let drawn = i(vholdn) - i(vholdp)
wrdata {prefix}_held.txt ein drawn
.endc

.end
"""

AC_RUN = """alter @{source}[acmag] = 1
destroy all
ac dec {per_decade} {start} {stop}
let v_in = v(inp) - v(inn)
let v_dac = v(dacp) - v(dacn)
let v_brk = v(prb_brkp) - v(prb_brkn)
let v_x = v(xp) - v(xn)
let v_out = v(outp) - v(outn)
let i_in = i(vsinp) - i(vsinn)
let i_dac = i(vsdacp) - i(vsdacn)
let i_fb = i(vsfbp) - i(vsfbn)
let i_brk = i(vsbrkp) - i(vsbrkn)
wrdata {prefix}_ac_{name}.txt v_in v_dac v_brk v_x v_out i_in i_dac i_fb i_brk
alter @{source}[acmag] = 0"""

EXCITATIONS = (("input", "vin"), ("dac", "vdac"), ("break", "vbrk"))
AC_COLUMNS = ("v_in", "v_dac", "v_brk", "v_x", "v_out", "i_in", "i_dac", "i_fb", "i_brk")
PROBE_NODES = "xp xn prb_inp prb_inn prb_dacp prb_dacn prb_fbp prb_fbn prb_brkp prb_brkn fsp fsn"


def deck(stage_name, header, cells, prefix, load_lines, quiet):
    stage = STAGES[stage_name]
    runs = "\n".join(AC_RUN.format(source=source, name=name, prefix=prefix, per_decade=AC_PER_DECADE,
                                   start=f"{AC_START_HZ:g}", stop=f"{AC_STOP_HZ:g}")
                     for name, source in EXCITATIONS)
    return BENCH.format(
        cell=stage.cell, header=header, cells=cells, bias=stage.bias_output, probe_nodes=PROBE_NODES,
        load="\n".join(load_lines), quiet="\n".join(quiet), prefix=prefix, ac_runs=runs,
        noise_per_decade=NOISE_PER_DECADE, noise_start=f"{NOISE_START_HZ:g}", noise_stop=f"{NOISE_STOP_HZ:g}",
        band_per_decade=BAND_PER_DECADE, band_low=f"{BAND_LOW_HZ:g}", band_high=f"{BAND_HIGH_HZ:g}",
        transfer_low=-TRANSFER_SPAN, transfer_high=TRANSFER_SPAN, transfer_step=TRANSFER_STEP,
        held_low=-HELD_SPAN, held_high=HELD_SPAN, held_step=HELD_STEP)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

_PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
_TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
_FAILURES = ("error", "timestep too small", "singular matrix")


def printed(log):
    values = {}
    for line in log.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def temperature(log):
    """Simulation temperature in C, which every analysis must share."""
    found = {float(value) for value in _TEMPERATURE.findall(log)}
    if len(found) != 1:
        raise AmplifierError(f"expected one simulation temperature in the log, found {sorted(found)}")
    return found.pop()


def unresolved_stepping(log):
    """True where a stepping method failed and no later one completed the same point.

    ngspice falls back from dynamic to true gmin stepping, then to source
    stepping and last to a transient operating point. A point is solved once
    any of them completes. The second stage's deck loads OTA2 with the
    comparator, clock low, whose latches reach the OTA only through its input
    pair's gates, so a latch state that a transient operating point leaves
    does not reach the OTA's figures.
    """
    pending = False
    for line in log.lower().splitlines():
        if "starting dynamic gmin stepping" in line:
            if pending:
                return True
        elif "stepping failed" in line:
            pending = True
        elif "stepping completed" in line or "transient op finished successfully" in line:
            pending = False
    return pending


def check_log(log, path):
    lowered = log.lower()
    for word in _FAILURES:
        if word in lowered:
            raise AmplifierError(f"ngspice reports '{word}' on {path}")
    if unresolved_stepping(log):
        raise AmplifierError(f"ngspice reports a stepping failure that no later method resolved on {path}")


def grid(start, stop, per_decade):
    """Points of an ngspice decade sweep, which stops at the last point below stop."""
    count = int(np.floor(np.log10(stop / start) * per_decade + 1e-6))
    return start * 10 ** (np.arange(count + 1) / per_decade)


def read_table(path, columns, complex_values=False, scale=None):
    """Columns of a wrdata file after its scale, checked against the expected scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise AmplifierError(f"cannot read {path}: {error}") from error
    width = 1 + (2 if complex_values else 1) * columns
    if data.shape[1] != width or len(data) < 2:
        raise AmplifierError(f"{path}: expected {width} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise AmplifierError(f"{path} holds non-finite values")
    if scale is not None and (len(data) != len(scale) or not np.allclose(data[:, 0], scale, rtol=1e-6)):
        raise AmplifierError(f"{path}: not the whole sweep from {scale[0]:g} to {scale[-1]:g}")
    if complex_values:
        return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    return data[:, 0], [data[:, 1 + k] for k in range(columns)]


def sweep(start, stop, step):
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def slope_at(x, y, point):
    """Slope of y(x) at x = point, from a cubic through the nearest points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < FIT_POINTS:
        raise AmplifierError(f"{len(x)} points, at least {FIT_POINTS} needed for a slope")
    if not (x.min() <= point <= x.max()):
        raise AmplifierError(f"{point:g} lies outside the sweep {x.min():g} to {x.max():g}")
    nearest = np.sort(np.argsort(np.abs(x - point))[:FIT_POINTS])
    scale = np.ptp(x[nearest])
    if scale <= 0:
        raise AmplifierError("the points near the slope do not spread")
    fit = np.polyfit((x[nearest] - point) / scale, y[nearest], 3)
    return fit[2] / scale


def first_stage(e, current):
    """Transconductance at e = 0 and the saturated current of the held first stage."""
    e = np.asarray(e, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(np.diff(e) <= 0):
        raise AmplifierError("e does not rise along the held sweep")
    if e[0] > -LEAST_SWING or e[-1] < LEAST_SWING:
        raise AmplifierError(f"the held sweep reaches e = {e[0]:.3f} to {e[-1]:.3f} V, "
                             f"not +-{LEAST_SWING} V")
    gm = slope_at(e, current, 0.0)
    if gm <= 0:
        raise AmplifierError(f"the first stage's current falls with e (slope {gm:.3e} S)")
    for end in (slice(0, 3), slice(-3, None)):
        slope = np.polyfit(e[end], current[end], 1)[0]
        if abs(slope) > SATURATED_SLOPE * gm:
            raise AmplifierError(f"the first stage is not saturated at e = {e[end][1]:.3f} V "
                                 f"(slope {slope:.3e} S against {gm:.3e} S)")
    return gm, (current[-1] - current[0]) / 2


def transfer(e, v):
    """Gain at v = 0 and the least |v| at which the incremental gain falls to half."""
    e = np.asarray(e, dtype=float)
    v = np.asarray(v, dtype=float)
    if np.any(np.diff(e) <= 0) or np.any(np.diff(v) < 0):
        raise AmplifierError("the DC transfer is not monotonic")
    if not (v[0] < 0 < v[-1]):
        raise AmplifierError(f"the DC transfer spans {v[0]:.3f} to {v[-1]:.3f} V, not both signs")
    centre = float(np.interp(0.0, v, e))
    gain = slope_at(e, v, centre)
    incremental = np.gradient(v, e)
    levels = []
    for sign in (1, -1):
        order = np.argsort(sign * v)
        order = order[sign * v[order] > 0]
        level, local = sign * v[order], incremental[order]
        below = np.flatnonzero(local <= gain / 2)
        if not len(below):
            raise AmplifierError(f"the gain never falls to half on the {'+-'[sign < 0]} side "
                                 f"(the sweep ends at {sign * level[-1]:.3f} V)")
        k = below[0]
        if k == 0:
            raise AmplifierError("the gain is below half next to v = 0")
        fraction = (local[k - 1] - gain / 2) / (local[k - 1] - local[k])
        levels.append(level[k - 1] + fraction * (level[k] - level[k - 1]))
    return gain, min(levels)


def crossing(frequency, response):
    """Unity-gain frequency and the unwrapped phase there, in radians."""
    magnitude = np.abs(response)
    if np.real(response[0]) <= 0:
        raise AmplifierError("the low-frequency gain v / e is not positive")
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise AmplifierError("|v / e| does not cross 1 inside the sweep")
    k = np.flatnonzero(~above)[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_f = np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    phase = np.unwrap(np.angle(response))
    return float(np.exp(log_f)), float(phase[k - 1] + fraction * (phase[k] - phase[k - 1]))


def simplex(function, start, step=0.1, iterations=400):
    """Nelder-Mead minimum of function from start, with its value."""
    points = [np.array(start, dtype=float)]
    for k in range(len(start)):
        corner = np.array(start, dtype=float)
        corner[k] += step
        points.append(corner)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            grown = function(expanded)
            points[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            shrunk = function(contracted)
            if shrunk < values[-1]:
                points[-1], values[-1] = contracted, shrunk
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [function(point) for point in points]
    k = int(np.argmin(values))
    return points[k], values[k]


def lead_lag(frequency, response, gain):
    """Fit of gain / (1 + s/p1) * (1 + s/z) / (1 + s/p2) with p1 = gbw / gain.

    A Miller OTA whose nulling resistor exceeds 1/gm2 has a zero in the left
    half-plane near its second pole, so the plain two-pole form misses its
    gain. The search runs on a grid of gbw, z and p2 and keeps the smallest
    largest relative error up to three times the frequency where the gain is
    2, where z and p2 still show but the Miller branch's own feedthrough and
    the poles beyond do not yet; z may be absent.
    Returns gbw, z (inf when absent), p2 and that error.
    """
    unity, _ = crossing(frequency, response)
    two, _ = crossing(frequency, response / 2)
    below = frequency <= 3 * two
    f = frequency[below]
    measured = response[below]
    middle = (np.abs(measured) > 5) & (np.abs(measured) < gain / 10)
    if np.count_nonzero(middle) < 3:
        raise AmplifierError("too few points between the first pole and unity gain to read the gain-bandwidth")
    estimate = float(np.median(np.abs(measured[middle]) * f[middle]))

    s = 1j * f

    def search(gbws, seconds, zeros):
        best = (np.inf, None)
        for gbw in gbws:
            base = gain / (1 + s * gain / gbw)
            for second in seconds:
                lag = base / (1 + s / second)
                fits = lag[None, :] * (1 + s[None, :] / zeros[:, None])
                errors = np.max(np.abs(fits / measured[None, :] - 1), axis=1)
                k = int(np.argmin(errors))
                if errors[k] < best[0]:
                    best = (float(errors[k]), (gbw, zeros[k], second))
        return best

    def worst(point):
        gbw, second = np.exp(point[:2])
        fit = gain / (1 + s * gain / gbw) / (1 + s / second)
        if len(point) == 3:
            fit = fit * (1 + s / np.exp(point[2]))
        return float(np.max(np.abs(fit / measured - 1)))

    # coarse grid, then simplex searches without and with the zero
    corners = unity * np.logspace(-1.0, 1.5, 26)
    _, (gbw, zero, second) = search(estimate * np.logspace(-0.15, 0.15, 11), corners, np.append(corners, np.inf))
    point, error = simplex(worst, np.log([gbw, second]))
    best = (error, (float(np.exp(point[0])), np.inf, float(np.exp(point[1]))))
    if np.isfinite(zero):
        point, error = simplex(worst, np.log([gbw, second, zero]))

        # the zero is kept only where it halves the error of the plain two poles
        if error < 0.5 * best[0] and best[0] > 0.01:
            best = (error, (float(np.exp(point[0])), float(np.exp(point[2])), float(np.exp(point[1]))))
    error, (gbw, zero, second) = best
    if error > FIT_LIMIT:
        raise AmplifierError(f"the lead-lag gain misses the measured one by {100 * error:.0f} % "
                             f"up to {3 * two:.3g} Hz")
    return float(gbw), float(zero), float(second), error


@dataclass(frozen=True)
class Line:
    """Admittances of one branch into the summing node, per side.

    The current into the summing node is forward * far - reverse * e, with
    far the voltage at the branch's other end.
    """
    forward: np.ndarray
    reverse: np.ndarray

    @property
    def shunt(self):
        """Admittance to ground at the summing end, in the branch's pi model."""
        return self.reverse - self.forward


def solve_line(far, summing, current):
    """Forward and reverse admittance from two excitations, frequency by frequency.

    Extracted lines couple to the outputs along their length, so the pair
    depends on the excitations chosen. Each line is read from its own drive
    and the normal closed loop.
    """
    if len(far) != 2 or len(summing) != 2 or len(current) != 2:
        raise AmplifierError("a branch is read from exactly two excitations")
    matrix = np.stack([np.stack([far[0], -summing[0]], axis=-1), np.stack([far[1], -summing[1]], axis=-1)], axis=1)
    if np.any(np.linalg.cond(matrix) > CONDITION_LIMIT):
        raise AmplifierError("the two excitations do not separate a branch's admittances")
    solution = np.linalg.solve(matrix, np.stack(current, axis=-1)[..., None])[..., 0]
    return Line(solution[:, 0], solution[:, 1])


def open_loop(closed, driven):
    """Gain v / e with the integrating branch hung from the output to ground.

    The OTA's output is a linear function of e and of the branch current.
    Two runs that differ in that current give both terms, and the branch's own
    admittance at its output end then closes the output to ground. In the
    closed loop itself the branch also carries e forward to the output, which
    no two-pole gain describes.
    """
    branch = solve_line([closed["v_brk"], driven["v_brk"]], [closed["v_x"], driven["v_x"]],
                        [closed["i_brk"], driven["i_brk"]])
    ota = solve_line([closed["v_x"], driven["v_x"]], [-closed["i_brk"], -driven["i_brk"]],
                     [closed["v_out"], driven["v_out"]])
    gain, impedance = ota.forward, ota.reverse

    # branch on the output, other end grounded: i_brk = -forward * v
    return gain / (1 + impedance * branch.forward)


def at(frequency, values, where):
    """Complex value at one frequency, interpolated on a log scale."""
    if not frequency[0] <= where <= frequency[-1]:
        raise AmplifierError(f"{where:g} Hz lies outside the sweep")
    log = np.log(frequency)
    return complex(np.interp(np.log(where), log, np.real(values)) + 1j * np.interp(np.log(where), log, np.imag(values)))


def line_delay(frequency, line, where):
    """Delay of the forward admittance's phase at one frequency."""
    phase = np.unwrap(np.angle(line.forward))
    return -float(np.interp(np.log(where), np.log(frequency), phase)) / (2 * np.pi * where)


def resistor_noise(frequency, temperature_c, input_ohm, dac_ohm, zero_ohm, capacitance_f):
    """Differential density of the cell's resistors at the input ports, V^2/Hz.

    The input and DAC resistors' noise currents meet at the summing node and
    are referred through the input resistor. Rz's noise sits in series with
    the integrating capacitor.
    """
    kt = kit.BOLTZMANN * (temperature_c + kit.KELVIN)
    branch = 1 / (zero_ohm + 1 / (2j * np.pi * frequency * capacitance_f))
    per_side = 4 * kt * (input_ohm + input_ohm**2 / dac_ohm + zero_ohm * np.abs(branch * input_ohm) ** 2)
    return 2 * per_side


def band_rms(frequency, density):
    """RMS over a log grid from a density in V/sqrt(Hz), trapezoids in power."""
    return float(np.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency)))


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def simulate(path, folder):
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise AmplifierError(f"ngspice failed on {path}")
    check_log(log, path)
    return done.stdout, log


def characterise(stage_name, folder, header, cells):
    if stage_name not in STAGES:
        raise AmplifierError(f"no stage {stage_name}")
    stage = STAGES[stage_name]
    folder = os.path.abspath(folder)
    with open(cells) as handle:
        text = handle.read()

    edited, _ = probed_netlist(text, stage)
    probed = os.path.join(folder, f"amplifier_{stage_name}_cells.spice")
    with open(probed, "w") as handle:
        handle.write(edited)
    load_lines, quiet = load(stage_name, text)
    prefix = os.path.join(folder, f"amplifier_{stage_name}")
    with open(prefix + ".sp", "w") as handle:
        handle.write(deck(stage_name, os.path.abspath(header), probed, prefix, load_lines, quiet))
    stdout, log = simulate(prefix + ".sp", folder)
    return extract(stage_name, prefix, stdout, log)


def extract(stage_name, prefix, stdout, log):
    values = printed(stdout)
    for name in ("out_p", "out_n", "band"):
        if name not in values:
            raise AmplifierError(f"{name} missing from the log of {prefix}.sp")
    celsius = temperature(log)

    # passives and gain from the three excitations
    frequency = grid(AC_START_HZ, AC_STOP_HZ, AC_PER_DECADE)
    runs = {}
    for name, _ in EXCITATIONS:
        _, columns = read_table(f"{prefix}_ac_{name}.txt", len(AC_COLUMNS), True, frequency)
        runs[name] = dict(zip(AC_COLUMNS, columns))

    def line(far, current, drive):
        order = (drive, "input") if drive != "input" else ("input", "dac")
        return solve_line([runs[name][far] for name in order], [runs[name]["v_x"] for name in order],
                          [runs[name][current] for name in order])

    inputs, dacs, feedback = line("v_in", "i_in", "input"), line("v_dac", "i_dac", "dac"), line("v_brk", "i_fb", "break")
    input_ohm = (1 / at(frequency, inputs.forward, RESISTANCE_HZ)).real
    dac_ohm = (1 / at(frequency, dacs.forward, RESISTANCE_HZ)).real
    branch = 1 / at(frequency, feedback.forward, CAPACITANCE_HZ)
    capacitance_f = -1 / (2 * np.pi * CAPACITANCE_HZ * branch.imag)
    zero_ohm = branch.real
    dac_delay = line_delay(frequency, dacs, CLOCK_HZ)
    if min(input_ohm, dac_ohm, capacitance_f) <= 0:
        raise AmplifierError("a passive reads as zero or negative")

    closed = runs["input"]
    rest = (closed["i_in"] + closed["i_dac"] + closed["i_fb"]) / closed["v_x"]
    node = rest + inputs.shunt + dacs.shunt + feedback.shunt
    input_capacitance = at(frequency, node, INPUT_CAPACITANCE_HZ).imag / (2 * np.pi * INPUT_CAPACITANCE_HZ)
    response = open_loop(runs["input"], runs["break"])
    divider = inputs.forward / (inputs.reverse + dacs.reverse + feedback.reverse + rest)

    # DC transfer and the held first stage
    _, (e, v) = read_table(f"{prefix}_transfer.txt", 2,
                           scale=sweep(-TRANSFER_SPAN, TRANSFER_SPAN, TRANSFER_STEP))
    gain, half = transfer(e, v)
    low = abs(response[0])
    if abs(low / gain - 1) > GAIN_AGREEMENT:
        raise AmplifierError(f"AC gain {low:.1f} at {frequency[0]:g} Hz against DC gain {gain:.1f}")
    _, (held_e, held_current) = read_table(f"{prefix}_held.txt", 2, scale=sweep(-HELD_SPAN, HELD_SPAN, HELD_STEP))
    gm, tail = first_stage(held_e, held_current)

    unity, _ = crossing(frequency, response)
    gbw, zero, second_pole, error = lead_lag(frequency, response, gain)

    # noise: the resistors' share comes off at the input ports, the rest is referred to e
    noise_hz = grid(NOISE_START_HZ, NOISE_STOP_HZ, NOISE_PER_DECADE)
    _, (input_noise, _) = read_table(f"{prefix}_noise.txt", 2, scale=noise_hz)
    resistors = resistor_noise(noise_hz, celsius, input_ohm, dac_ohm, zero_ohm, capacitance_f)
    own = input_noise**2 - resistors
    if np.any(own <= 0):
        worst = noise_hz[np.argmin(own)]
        raise AmplifierError(f"the resistors' noise exceeds the whole input noise at {worst:.3g} Hz")
    refer = np.abs(np.array([at(frequency, divider, f) for f in noise_hz]))
    noise_v = np.sqrt(own) * refer

    band_hz = grid(BAND_LOW_HZ, BAND_HIGH_HZ, BAND_PER_DECADE)
    _, (band_noise,) = read_table(f"{prefix}_band.txt", 1, scale=band_hz)
    band_own = band_noise**2 - resistor_noise(band_hz, celsius, input_ohm, dac_ohm, zero_ohm, capacitance_f)
    if np.any(band_own <= 0):
        raise AmplifierError("the resistors' noise exceeds the whole input noise in the band")

    return Amplifier(
        stage=stage_name, temperature_c=celsius,
        first_stage_v=held_e, first_stage_a=held_current, transconductance_s=gm, tail_current_a=tail,
        transfer_v=e, transfer_out_v=v, dc_gain=gain, half_gain_v=half,
        response_hz=frequency, response=response, unity_hz=unity, gbw_hz=gbw,
        zero_hz=zero, second_pole_hz=second_pole, fit_error=error, input_capacitance_f=input_capacitance,
        noise_hz=noise_hz, noise_v=noise_v, noise_band_v=values["band"],
        noise_ota_band_v=band_rms(band_hz, np.sqrt(band_own)),
        input_ohm=input_ohm, dac_ohm=dac_ohm, capacitance_f=capacitance_f, zero_ohm=zero_ohm,
        dac_delay_s=dac_delay)


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def scalars(result):
    return {item.name: getattr(result, item.name) for item in fields(result)
            if isinstance(getattr(result, item.name), float)}


def arrays(result):
    return {item.name: getattr(result, item.name) for item in fields(result)
            if isinstance(getattr(result, item.name), np.ndarray)}


def run(stage_name):
    folder = os.environ["SIGNOFF_DIR"]
    started = time.process_time(), os.times()
    result = characterise(stage_name, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    np.savez(os.path.join(folder, f"amplifier_{stage_name}.npz"), **arrays(result), **scalars(result))
    for name, value in scalars(result).items():
        print(f"{name} = {value:.6g}")
    finished = os.times()
    children = (finished.children_user + finished.children_system) - (started[1].children_user +
                                                                       started[1].children_system)
    print(f"cpu_s = {time.process_time() - started[0] + children:.2f}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in STAGES:
        print("usage: python3 -m telemetry.amplifier first|second", file=sys.stderr)
        return 2
    try:
        return run(argv[1])
    except (AmplifierError, netlist.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"amplifier: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
