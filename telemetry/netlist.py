# ------------------------------------------------------------------------------
# netlist.py   reading and editing SPICE subcircuits
# ------------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field


class NetlistError(ValueError):
    """The netlist does not hold what a bench needs."""


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    @property
    def is_mosfet(self):
        return self.name[0].lower() == "x" and "fet" in self.model.lower() and len(self.nodes) == 4

    def touches(self, nets):
        return any(on_net(node, net) for node in self.nodes for net in nets)


def on_net(node, net):
    """True for the net itself or one of its pieces (NET__n) in an extracted netlist."""
    node = node.upper()
    net = net.upper()
    return node == net or node.startswith(net + "__")


def between(devices, first_nets, second_nets):
    """Devices with terminals on both groups of nets."""
    return [device for device in devices if device.touches(first_nets) and device.touches(second_nets)]


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise NetlistError(f"no device {name} in {self.name}")

    def gates_on(self, net):
        return [device for device in self.devices if device.is_mosfet and on_net(device.nodes[1], net)]


_INLINE_COMMENT = re.compile(r"\s+(?:\$(?:\s.*)?|\*\*FLOATING.*)$")


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        # extracted netlists end some lines with $ or **FLOATING remarks
        line = _INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


_ASSIGN = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def parse_device(line):
    """An X or C line: name, nodes, model and key=value parameters."""
    parameters = {key.lower(): value.strip("'{}") for key, value in _ASSIGN.findall(line)}
    head = _ASSIGN.sub("", line).split()
    if len(head) < 3:
        raise NetlistError(f"cannot read device line: {line}")
    return Device(head[0], head[1:-1], head[-1], parameters)


def read_subcircuits(text):
    circuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            circuits[current.name.lower()] = current
            current = None
        elif current is not None and keyword[0] in "xcrm":
            current.devices.append(parse_device(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return circuits


def subcircuit(text, name):
    circuits = read_subcircuits(text)
    if name.lower() not in circuits:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return circuits[name.lower()]


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    suffix = match.group(2).lower()
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            return float(match.group(1)) * scale[key]
    if suffix:
        raise NetlistError(f"unknown scale in {text}")
    return float(match.group(1))


def rewire(text, name, changes, new_ports):
    """Copy of the netlist with nodes of some devices of one subcircuit renamed.

    changes maps a device name to {old node: new node}; new_ports are added to
    the subcircuit's port list so that a bench can reach them.
    """
    output = []
    inside = False
    pending = {key.lower(): dict(value) for key, value in changes.items()}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name.lower():
            inside = True
            line = " ".join(words + list(new_ports))
        elif keyword == ".ends":
            inside = False
        elif inside and words[0].lower() in pending:
            device = parse_device(line)
            mapping = pending.pop(words[0].lower())
            nodes = list(device.nodes)
            for old, new in mapping.items():
                positions = [k for k, node in enumerate(nodes) if node.lower() == old.lower()]
                if not positions:
                    raise NetlistError(f"{device.name} has no node {old}")
                for k in positions:
                    nodes[k] = new
            tail = line.split(None, len(device.nodes) + 1)[-1]
            line = " ".join([device.name] + nodes + [tail])
        output.append(line)
    if pending:
        raise NetlistError(f"devices not found in {name}: {', '.join(sorted(pending))}")
    return "\n".join(output) + "\n"


# ------------------------------------------------------------------------------
# Resistor lines
# ------------------------------------------------------------------------------

def is_resistor(device):
    kind = device.name[0].lower()
    return kind == "r" or (kind == "x" and "res" in device.model.lower())


def resistor_line(circuit, start, end):
    """Resistors in series from net start to net end, in order.

    Extracted lines are chains of units, so each inner net must join exactly
    two resistors. Capacitors on the way are left alone.
    """
    resistors = [device for device in circuit.devices if is_resistor(device)]
    line = []

    def on(node, net):
        return on_net(node, net) if net is start else node.lower() == net.lower()

    net = start
    for _ in range(len(resistors) + 1):
        found = [device for device in resistors
                 if device not in line and any(on(node, net) for node in device.nodes[:2])]
        if len(found) != 1:
            raise NetlistError(f"{len(found)} resistors continue the line from {start} to {end} "
                                       f"at {net} in {circuit.name}, expected 1")
        device = found[0]
        line.append(device)
        first, second = device.nodes[:2]
        following = second if on(first, net) else first
        if on_net(following, end):
            return line
        if any(on_net(following, port) for port in circuit.ports):
            raise NetlistError(f"the line from {start} in {circuit.name} reaches the port {following}")
        net = following
    raise NetlistError(f"no resistor line from {start} to {end} in {circuit.name}")


def line_units(circuit, start, end, model):
    """Drawn lengths in um of the units of one resistor line, in order from start."""
    lengths = []
    for device in resistor_line(circuit, start, end):
        if device.model.lower() != model:
            raise NetlistError(f"{device.name} from {start} to {end} is a {device.model}, not a {model}")
        multiplier = number(device.parameters.get("m", "1")) * number(device.parameters.get("mult", "1"))
        if multiplier != 1:
            raise NetlistError(f"{device.name} from {start} to {end} has a multiplier of {multiplier:g}")
        if "l" not in device.parameters:
            raise NetlistError(f"{device.name} from {start} to {end} has no length")
        lengths.append(number(device.parameters["l"]))
    return lengths


def chain_lines(name, first, last, body, model, lengths):
    """SPICE lines of a chain of units from first to last, inner nets named after the chain."""
    nets = [first] + [f"{name}_{index}" for index in range(1, len(lengths))] + [last]
    return [f"x{name}{index} {nets[index]} {nets[index + 1]} {body} {model} l={length:.10g} mult=1 m=1"
            for index, length in enumerate(lengths)]


# ------------------------------------------------------------------------------
# Next-stage load
# ------------------------------------------------------------------------------

NEXT_STAGE_MODEL = "sky130_fd_pr__res_high_po_0p35"


def r21_units(text):
    """Drawn lengths in um of R21's units, from integrator_second's inputs to its summing nets."""
    circuit = subcircuit(text, "integrator_second")
    sides = [line_units(circuit, port, summing, NEXT_STAGE_MODEL) for port, summing in (("INP", "XP"), ("INN", "XN"))]
    if sides[0] != sides[1]:
        raise NetlistError(f"R21 differs between the sides: {sides[0]} and {sides[1]} um")
    return sides[0]


def next_stage_text(text, source):
    units = r21_units(text)
    lines = [f"* R21 of integrator_second, from {source}", ".subckt r21_line a b body"]
    lines += chain_lines("r", "a", "b", "body", NEXT_STAGE_MODEL, units)
    lines += [".ends r21_line", f".csparam r21_units={len(units)}"]
    return "\n".join(lines) + "\n"


def next_stage(path):
    with open(path) as handle:
        return next_stage_text(handle.read(), path)


def main(argv):
    if len(argv) != 3 or argv[1] != "next-stage":
        print("usage: python3 -m telemetry.netlist next-stage INTEGRATOR_SECOND.spice", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(next_stage(argv[2]))
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
