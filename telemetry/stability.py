# ------------------------------------------------------------------------------
# stability.py   integrator loop margins with Tian probes
# ------------------------------------------------------------------------------
"""Signoff command bench: python3 -m telemetry.stability first|second

The differential loop is broken where the integrating capacitance meets the
OTA output, and the common-mode loop at the CMFB amplifier's sense gate, both
inside the simulated netlist. Devices are found by the nets they join, so the
same code serves the schematic and an extracted netlist. A DC servo far below
0.1 Hz steers the input sources so that the differential output rests at zero,
or at the integrator's typical peak at -6 dBFS for the later readings, while
the CMFB alone sets the output common mode. The second integrator is read with
its comparator in reset and evaluating.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import capacitance, loop, margin, netlist, sizing

SERVO_LIMIT = 0.05                # V, each output from VCM
PEAK_TOLERANCE = 0.05             # V, differential output from its target
CAPACITANCE_TOLERANCE = 0.01      # moved MIM units against the schematic's
SCHEMATIC = os.path.join("build", "netlist", "{cell}.spice")
NEXT_STAGE = os.path.join("build", "netlist", "next_stage.spice")


@dataclass(frozen=True)
class Reading:
    label: str
    at_peak: bool
    clock: str = ""               # comparator clock node, second stage only

    @property
    def evaluating(self):
        return self.clock == "vdd"


@dataclass(frozen=True)
class Stage:
    cell: str
    tails: tuple                  # drain nets of the tail current sources
    fixture: str                  # bench lines around xdut
    readings: tuple
    next_stage: bool = False      # load includes R21's length


FIRST_LOAD = """
* next stage: R21 into its virtual ground
xnextp outp cm_src 0 r21_line
xnextn outn cm_src 0 r21_line
cnextp outp 0 60f
cnextn outn 0 60f
"""

SECOND_LOAD = """
* comparator input pair
xload outp outn {clock} vdd q qb dout vdd 0 comparator
cdout dout 0 50f
{latch}
"""

# With the clock held high the plain DC solution is the latch's balanced
# point, which no conversion holds, and a nodeset alone was ignored once the
# solver fell back to gmin stepping. Two 1 Mohm resistors tip the latch to the
# decision that a positive input makes. Decided, both sit across zero volts and
# carry no current. The run is refused unless that decision holds.
DECIDED = """.nodeset v(xload.op)={vdd} v(xload.om)=0
rtipp xload.op vdd 1meg
rtipm xload.om 0 1meg"""
DECIDED_VOLTS = 1.0

# The DC servo moves the two input sources apart by the differential output,
# filtered far below 0.1 Hz. It must act on the difference alone. A servo that
# also ties the output common mode to the sources drives bench current into the
# outputs, about 14 uA into each of OTA1's at ss_cold, and starves the output
# stage.
FIXTURE = """
xdut inp inn dacp dacn outp outn cm ib vdd 0 brkp brkn cms cmsbrk {cell}
vin    in_cm 0 0.9
eservo servo_in 0 outn outp 0.5
rservo servo_in servo 1e9
cservo servo 0 1
einp   inp_drv in_cm servo 0 1
einn   inn_drv in_cm servo 0 -1
voffp  inp_src inp_drv {{voff/2}}
voffn  inn_src inn_drv {{-voff/2}}
rinp   inp_src inp {source}
rinn   inn_src inn {source}
* DAC at its mean level
rdacp  dac_src dacp 1k
rdacn  dac_src dacn 1k
vdac   dac_src 0 0.9
"""

FIRST_FIXTURE = FIXTURE.replace("{source}", "1k") + FIRST_LOAD
SECOND_FIXTURE = FIXTURE.replace("{source}", "2k") + SECOND_LOAD

STAGES = {
    "first": Stage("integrator_first", ("TAIL", "TAILC"), FIRST_FIXTURE,
                   (Reading("centre", False), Reading("peak", True)), next_stage=True),
    "second": Stage("integrator_second", ("TAIL", "CMTAIL"), SECOND_FIXTURE,
                    (Reading("centre", False, "0"), Reading("peak", True, "0"),
                     Reading("evaluating", True, "vdd"))),
}

COMMON = """
vsupply vdd 0 {vdd}
vcm   cm_src 0 0.9
rcm   cm_src cm 100
isink ib 0 10u
* differential probe: voltage sources from the OTA side to the capacitor side
vprbp outn brkp dc 0 ac {vac_dm}
iprbp 0 outn dc 0 ac {iac_dm}
vprbn outp brkn dc 0 ac {-vac_dm}
iprbn 0 outp dc 0 ac {-iac_dm}
* common-mode probe: from the sense network to the CMFB gate
vprbc cms cmsbrk dc 0 ac {vac_cm}
iprbc 0 cms dc 0 ac {iac_cm}
"""

# AC sweep; a failed run must leave no earlier plot behind for wrdata to write
POINTS_PER_DECADE = 20
START_HZ = 0.01
STOP_HZ = 1e9
POINTS = 20 * 11 + 1

RUNS = (("dm_v", 1, 0, 0, 0), ("dm_i", 0, 1, 0, 0), ("cm_v", 0, 0, 1, 0), ("cm_i", 0, 0, 0, 1))

BREAKS = ("BRKP", "BRKN")


# ------------------------------------------------------------------------------
# Netlist preparation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tail:
    net: str
    device: netlist.Device
    drain: str
    source: str


def tail_terminals(device, net):
    """(drain, source) of a MOSFET between a tail net and VSS, in either order, or None."""
    first, _, second, _ = device.nodes
    if netlist.on_net(first, net) and netlist.on_net(second, "VSS"):
        return first, second
    if netlist.on_net(second, net) and netlist.on_net(first, "VSS"):
        return second, first
    return None


def tail_devices(circuit, nets):
    """Tail current sources, found by their drain nets; every net must have one."""
    tails = []
    for net in nets:
        found = [Tail(net, device, *tail_terminals(device, net)) for device in circuit.devices
                 if device.is_mosfet and tail_terminals(device, net)]
        if not found:
            raise netlist.NetlistError(f"{circuit.name} has no tail device from {net} to VSS")
        tails += found
    return tails


# The schematic netlist is the reference rather than the sizing formula,
# because LVS holds the layout to the schematic's drawn units, while the formula
# gives the value before rounding and misses any change made in the schematic.
def schematic_capacitance(cell):
    """Integrating capacitance of each side in the cell's schematic netlist."""
    path = SCHEMATIC.format(cell=cell)
    with open(path) as handle:
        return capacitance.cell_capacitance(netlist.subcircuit(handle.read(), cell))


def feedback_moves(circuit):
    """Node changes that take every element across the differential break to its probe node.

    Returns the changes, and the MIM and wiring capacitance moved on each side.
    """
    changes = {}
    units = []
    wiring = []
    for (summing, output), probe in zip(capacitance.INTEGRATING[circuit.name.lower()], BREAKS):
        devices = netlist.between(circuit.devices, summing, [output])
        if not devices:
            raise netlist.NetlistError(f"nothing joins {'/'.join(summing)} and {output} in {circuit.name}: "
                                       f"the integrating capacitance must run from its summing node to {output}")
        unit_total = wiring_total = 0.0
        for device in devices:
            value = capacitance.element_capacitance(device)
            if capacitance.is_mim(device):
                unit_total += value
            else:
                wiring_total += value
            changes[device.name] = {node: probe for node in device.nodes if netlist.on_net(node, output)}
        units.append(unit_total)
        wiring.append(wiring_total)
    return changes, units, wiring


# Magic adds the fringe of every MIM edge as a wiring capacitor across the
# break, about 5 % of C1, which the kit's area model leaves out. It moves with
# the units, and the units alone are held to the schematic, so that a unit left
# behind is still caught.
def check_moved(cell, moved, reference):
    for probe, value, expected in zip(BREAKS, moved, reference):
        if abs(value / expected - 1) > CAPACITANCE_TOLERANCE:
            raise netlist.NetlistError(
                f"half-broken loop in {cell}: {value * 1e12:.4f} pF of MIM units moved to {probe} against "
                f"{expected * 1e12:.4f} pF of integrating capacitance in the schematic")


def prepared_netlist(text, stage, reference=None):
    """Netlist with the probe nodes brought out as ports of the cell, and the cell as read.

    The CMS piece on the sense gates becomes the probe's port. reference holds
    the integrating capacitance of each side, by default the schematic's.
    """
    circuit = netlist.subcircuit(text, stage.cell)
    changes, units, _ = feedback_moves(circuit)
    check_moved(stage.cell, units, schematic_capacitance(stage.cell) if reference is None else reference)

    gates = circuit.gates_on("CMS")
    if not gates:
        raise netlist.NetlistError(f"no transistor gate on CMS in {stage.cell}")
    pieces = sorted({device.nodes[1] for device in gates})
    if len(pieces) != 1:
        raise netlist.NetlistError(f"CMFB sense gates of {stage.cell} sit on several pieces of CMS: "
                                   f"{', '.join(pieces)}")
    sense = pieces[0]
    for device in gates:
        if device.name in changes:
            raise netlist.NetlistError(f"{device.name} sits both across the break and on CMS")
        changes[device.name] = {sense: "CMSBRK"}
    return netlist.rewire(text, stage.cell, changes, [*BREAKS, sense, "CMSBRK"]), circuit


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def node_voltage(circuit, node, port_nets):
    """ngspice expression for a node of xdut."""
    ports = [port.upper() for port in circuit.ports]
    net = port_nets[ports.index(node.upper())] if node.upper() in ports else f"xdut.{node.lower()}"
    return "0" if net == "0" else f"v({net})"


def tail_measures(tails):
    lines = []
    for number, (drain, source) in enumerate(tails):
        lines.append(f"let tail{number} = {drain} - {source}")
        lines.append(f"print tail{number}")
    return lines


def deck(stage, header, cells, fixture, tails, offset, prefix, includes=(), evaluating=False):
    measures = ["let out_p = v(outp)", "let out_n = v(outn)", "print out_p out_n",
                "let offset = v(xdut.xp) - v(xdut.xn)", "print offset"]
    measures += tail_measures(tails)
    if evaluating:
        measures += ["let latch = v(xload.op) - v(xload.om)", "print latch"]
    runs = []
    for name, vac_dm, iac_dm, vac_cm, iac_cm in RUNS:
        runs += [f"alterparam vac_dm={vac_dm}", f"alterparam iac_dm={iac_dm}",
                 f"alterparam vac_cm={vac_cm}", f"alterparam iac_cm={iac_cm}", "reset",
                 "destroy all",
                 f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}",
                 f"wrdata {prefix}_{name}.txt v(outn) i(vprbp) v(outp) i(vprbn) v(cms) i(vprbc)"]
    return "\n".join([
        f"* stability of {stage.cell}",
        f".include {header}",
        f".include {cells}",
        *[f".include {path}" for path in includes],
        f".param voff={offset} vac_dm=0 iac_dm=0 vac_cm=0 iac_cm=0",
        COMMON,
        fixture,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        *measures,
        *runs,
        ".endc",
        ".end",
        "",
    ])


def read_run(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 13:
        raise margin.MarginError(f"{path}: expected 13 columns, got {data.shape}")
    frequency = data[:, 0]
    if len(frequency) != POINTS or not np.isclose(frequency[0], START_HZ) or not np.isclose(frequency[-1], STOP_HZ):
        raise margin.MarginError(f"{path}: not a whole sweep from {START_HZ} Hz to {STOP_HZ:g} Hz")
    values = [data[:, 2 * k + 1] + 1j * data[:, 2 * k + 2] for k in range(6)]
    return frequency, values


def loop_margins(prefix):
    frequency, dm_v = read_run(f"{prefix}_dm_v.txt")
    _, dm_i = read_run(f"{prefix}_dm_i.txt")
    _, cm_v = read_run(f"{prefix}_cm_v.txt")
    _, cm_i = read_run(f"{prefix}_cm_i.txt")

    # differential quantities: half the difference of the two probe sides
    def differential(values):
        return (values[0] - values[2]) / 2, (values[1] - values[3]) / 2

    dm = margin.tian(*differential(dm_v), *differential(dm_i))
    cm = margin.tian(cm_v[4], cm_v[5], cm_i[4], cm_i[5])
    return margin.phase_margin(frequency, dm), margin.phase_margin(frequency, cm)


_PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(log):
    values = {}
    for line in log.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def typical_peaks():
    """Differential peak of each integrator at -6 dBFS, chosen design under typical conditions."""
    design = sizing.chosen_design()
    conditions = loop.typical_conditions(design.centre_rc, sizing.line_delays())
    _, first, second = loop.evaluate(design.real, conditions)
    return {"first": first, "second": second}


def worst_margins(margins):
    """Least differential and common-mode margin over the readings, from (dm, cm) pairs."""
    if not margins:
        raise margin.MarginError("no readings")
    return (min(dm.phase_margin_deg for dm, _ in margins),
            min(cm.phase_margin_deg for _, cm in margins))


def least_vds(values_mv):
    """Least VDS of each tail net, from {net: [VDS of each device]}."""
    if not values_mv or not all(values_mv.values()):
        raise netlist.NetlistError("no tail VDS read")
    return {net: min(values) for net, values in values_mv.items()}


def simulate(path, folder, evaluating=False):
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}")
    if "source stepping failed" in log:
        raise RuntimeError(f"no DC operating point in {path}")
    values = printed(done.stdout)
    for name in ("out_p", "out_n", "offset") + (("latch",) if evaluating else ()):
        if name not in values:
            raise RuntimeError(f"{name} missing from the log of {path}")
    if evaluating and values["latch"] < DECIDED_VOLTS:
        raise RuntimeError(f"the comparator latch is not decided in {path} (OP - OM = {values['latch']:.3f} V)")
    return values


def run(which):
    stage = STAGES[which]
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()

    prepared, circuit = prepared_netlist(text, stage)
    _, units, wiring = feedback_moves(circuit)
    cells = os.path.join(folder, "probed_cells.spice")
    with open(cells, "w") as handle:
        handle.write(prepared)

    includes = []
    if stage.next_stage:
        if not os.path.isfile(NEXT_STAGE):
            raise OSError(f"{NEXT_STAGE} is missing (make netlist writes it)")
        includes.append(os.path.abspath(NEXT_STAGE))

    port_nets = ["inp", "inn", "dacp", "dacn", "outp", "outn", "cm", "ib", "vdd", "0"]
    tails = tail_devices(circuit, stage.tails)
    probes = [(node_voltage(circuit, tail.drain, port_nets), node_voltage(circuit, tail.source, port_nets))
              for tail in tails]
    target = typical_peaks()[which]

    results = {}
    for reading in stage.readings:
        offset = target if reading.at_peak else 0.0
        latch = DECIDED if reading.evaluating else ""
        fixture = stage.fixture.format(cell=stage.cell, clock=reading.clock, latch=latch)
        prefix = os.path.join(folder, reading.label)
        with open(prefix + ".sp", "w") as handle:
            handle.write(deck(stage, header, cells, fixture, probes, offset, prefix, includes, reading.evaluating))
        values = simulate(prefix + ".sp", folder, reading.evaluating)
        results[reading.label] = (values, *loop_margins(prefix))

    centre = results["centre"][0]
    servo_error = max(abs(centre["out_p"] - 0.9), abs(centre["out_n"] - 0.9))
    vds = {}
    for number, tail in enumerate(tails):
        vds.setdefault(tail.net, []).append(1e3 * centre[f"tail{number}"])
    least = least_vds(vds)
    swings = {label: values["out_p"] - values["out_n"] for label, (values, _, _) in results.items()}
    peak_labels = [reading.label for reading in stage.readings if reading.at_peak]

    print(f"break_cap_p_pf = {units[0] * 1e12:.4f}")
    print(f"break_cap_n_pf = {units[1] * 1e12:.4f}")
    print(f"break_wiring_p_ff = {wiring[0] * 1e15:.2f}")
    print(f"break_wiring_n_ff = {wiring[1] * 1e15:.2f}")
    print(f"servo_error_mv = {1e3 * servo_error:.2f}")
    print(f"input_offset_mv = {round(1e3 * centre['offset'], 3) + 0.0:.3f}")
    print(f"peak_target_v = {target:.4f}")
    for label in peak_labels:
        print(f"swing_{label}_v = {swings[label]:.4f}")
    for net, value in least.items():
        print(f"vds_{net.lower()}_mv = {value:.1f}")
    print(f"tail_vds_mv = {min(least.values()):.1f}")
    for label, (_, dm, cm) in results.items():
        print(f"pm_dm_{label}_deg = {dm.phase_margin_deg:.2f}")
        print(f"pm_cm_{label}_deg = {cm.phase_margin_deg:.2f}")
        print(f"ugf_dm_{label}_mhz = {dm.crossover_hz / 1e6:.3f}")
        print(f"ugf_cm_{label}_mhz = {cm.crossover_hz / 1e6:.3f}")
    worst_dm, worst_cm = worst_margins([(dm, cm) for _, dm, cm in results.values()])
    print(f"pm_dm_deg = {worst_dm:.2f}")
    print(f"pm_cm_deg = {worst_cm:.2f}")

    if servo_error > SERVO_LIMIT:
        print(f"servo left an output {1e3 * servo_error:.0f} mV from VCM", file=sys.stderr)
        return 1
    for label in peak_labels:
        if abs(swings[label] - target) > PEAK_TOLERANCE:
            print(f"{label} reading taken at {swings[label]:.3f} V, not {target:.3f} V", file=sys.stderr)
            return 1
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in STAGES:
        print("usage: python3 -m telemetry.stability first|second", file=sys.stderr)
        return 2
    try:
        return run(argv[1])
    except (netlist.NetlistError, margin.MarginError, OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
