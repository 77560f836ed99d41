# ------------------------------------------------------------------------------
# capacitance.py   integrating capacitance against the uniform budget
# ------------------------------------------------------------------------------
"""Signoff command bench: python3 -m telemetry.capacitance

Reads C1 and C2 of both sides from the simulated netlist, by the nets that
they join, and compares their total with the uniform-budget design at the same
total noise budget.
"""

import os
import sys

from . import kit, netlist, sizing

# summing-side nets and the output that closes each side's integrating loop
INTEGRATING = {
    "integrator_first":  ((("XP",), "OUTN"), (("XN",), "OUTP")),
    "integrator_second": ((("XP", "ZP"), "OUTN"), (("XN", "ZN"), "OUTP")),
}

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def multiplier(device):
    return netlist.number(device.parameters.get("m", "1")) * netlist.number(device.parameters.get("mult", "1"))


def is_mim(device):
    return device.name[0].lower() == "x" and device.model.lower() == MIM_MODEL


def is_wiring(device):
    return device.name[0].lower() == "c" and len(device.nodes) == 2


def mim_capacitance(device):
    """Farads of one cap_mim_m3_1 instance at tt; MF only labels the array."""
    for key in ("w", "l"):
        if key not in device.parameters:
            raise netlist.NetlistError(f"{device.name} has no {key}")
    width = netlist.number(device.parameters["w"])
    length = netlist.number(device.parameters["l"])
    return kit.mim_capacitance(width, length, multiplier(device), "tt")


def element_capacitance(device):
    """Farads of a MIM instance or an extracted wiring capacitor."""
    if is_mim(device):
        return mim_capacitance(device)
    if is_wiring(device):
        return netlist.number(device.model) * multiplier(device)
    raise netlist.NetlistError(f"{device.name} ({device.model}) is neither a {MIM_MODEL} nor a wiring capacitor")


def integrating_mims(circuit, summing, output):
    return [device for device in netlist.between(circuit.devices, summing, [output]) if is_mim(device)]


def cell_capacitance(circuit):
    """Integrating MIM capacitance of each side of one integrator."""
    if circuit.name.lower() not in INTEGRATING:
        raise netlist.NetlistError(f"{circuit.name} is not an integrator")
    sides = []
    for summing, output in INTEGRATING[circuit.name.lower()]:
        devices = integrating_mims(circuit, summing, output)
        if not devices:
            raise netlist.NetlistError(f"no {MIM_MODEL} from {'/'.join(summing)} to {output} in {circuit.name}")
        sides.append(sum(mim_capacitance(device) for device in devices))
    return sides


def netlist_capacitance(text):
    total = 0.0
    for cell in INTEGRATING:
        total += sum(cell_capacitance(netlist.subcircuit(text, cell)))
    return total


def main():
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            total = netlist_capacitance(handle.read())
        real = sizing.chosen_design().real
        reference = sizing.uniform(real).total_capacitance
    except (KeyError, OSError, netlist.NetlistError, ValueError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    print(f"total_pf = {total * 1e12:.4f}")
    print(f"uniform_pf = {reference * 1e12:.4f}")
    print(f"saving_pct = {100 * (1 - total / reference):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
