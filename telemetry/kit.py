# ------------------------------------------------------------------------------
# kit.py   SKY130 passive device values from the PDK
# ------------------------------------------------------------------------------
"""Resistor and MIM capacitor values per corner, read from the kit's files.

The formulas follow the kit's own subcircuits for sky130_fd_pr__res_high_po and
sky130_fd_pr__cap_mim_m3_1 in libs.tech/combined, with corner_factor = 1.
"""

import os
import re
from dataclasses import dataclass
from functools import lru_cache

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
RESISTOR_TNOM = 30.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


# corners of the locked limits, in the same order
CORNERS = {
    "tt":      Corner("tt",      "tt", 1.80,   27),
    "ss_cold": Corner("ss_cold", "ss", 1.71,  -40, "high", "high"),
    "ss_hot":  Corner("ss_hot",  "ss", 1.71,  125, "high", "high"),
    "ff_hot":  Corner("ff_hot",  "ff", 1.89,  125, "low",  "low"),
    "ff_cold": Corner("ff_cold", "ff", 1.89,  -40, "low",  "low"),
}


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    folder = os.path.join(root, pdk, "libs.tech", "combined", "continuous")
    if not os.path.isdir(folder):
        raise RuntimeError(f"no kit models in {folder}")
    return folder


_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")
_PLAIN = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


@lru_cache(maxsize=None)
def read_parameters(filename):
    """Corner parameters of one kit file, with corner_factor = 1."""
    values = {}
    with open(os.path.join(models_folder(), filename)) as handle:
        for line in handle:
            match = _PARAM.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2)) + float(match.group(3))
                continue
            match = _PLAIN.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if not values:
        raise RuntimeError(f"no parameters read from {filename}")
    return values


def _need(values, name, filename):
    if name not in values:
        raise RuntimeError(f"{name} missing from {filename}")
    return values[name]


# ------------------------------------------------------------------------------
# res_high_po
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorCorner:
    sheet: float          # body ohm per square at TNOM
    head: float           # head ohm-um, both contacts
    polycd: float         # m
    fox_cap: float        # substrate capacitance factor
    tc1: float
    tc2: float


@lru_cache(maxsize=None)
def resistor_corner(corner_name):
    corner = CORNERS[corner_name]
    res_file = f"parameters_res_{corner.res}.spice"
    fet_file = f"parameters_fet_{corner.process}.spice"
    cap_file = f"parameters_cap_{corner.cap}.spice"
    res = read_parameters(res_file)
    fet = read_parameters(fet_file)
    cap = read_parameters(cap_file)
    model = read_parameters("models_resistors.spice")
    return ResistorCorner(
        sheet=_need(res, "sw_sky130_fd_pr__res_high_po_rs", res_file),
        head=345.8312 * _need(res, "sw_poly_head_res", res_file),
        polycd=_need(fet, "sw_polycd", fet_file),
        fox_cap=_need(cap, "sw_fox_poly_cap", cap_file),
        tc1=_need(model, "tc1sky130_fd_pr__res_generic_pobody", "models_resistors.spice"),
        tc2=_need(model, "tc2sky130_fd_pr__res_generic_pobody", "models_resistors.spice"),
    )


def _effective_width(width, polycd):
    body_dw = -0.001 + polycd * 2e6
    return width + body_dw - 0.0672 * max(0.69 - width, 0.0) + 2 * polycd


def resistance(width, length, corner="tt", temp=None):
    """Ohms of one res_high_po of drawn width and length in um."""
    values = resistor_corner(corner)
    temp = CORNERS[corner].temp if temp is None else temp
    weff = _effective_width(width, values.polycd)
    delta = temp - RESISTOR_TNOM
    body = values.sheet * (length + 0.247) / weff * (1 + values.tc1 * delta + values.tc2 * delta**2)
    return body + values.head / (weff + 0.1558)


def resistor_capacitance(width, length, corner="tt"):
    """Farads from a res_high_po to the substrate, both ends together."""
    values = resistor_corner(corner)
    weff = _effective_width(width, values.polycd)
    return weff * (length + 2.08) * 1.06e-4 * 1e-12 * values.fox_cap


def resistor_length(width, ohms, corner="tt", temp=None):
    """Drawn length in um that gives the wanted resistance."""
    low, high = 0.5, 1.0e5
    for _ in range(200):
        middle = 0.5 * (low + high)
        if resistance(width, middle, corner, temp) < ohms:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


_COEFFICIENT = re.compile(r"^\+?\s*(vc[123]_body)\s*=\s*([-+0-9.eE]+)\s*$")


@lru_cache(maxsize=None)
def voltage_coefficients(width_code="0p35"):
    """Body coefficients vc1, vc2, vc3 of a res_high_po, per volt across the device.

    The simulator's models carry none, so they are read from the kit's
    reference model of the same width in libs.ref. Its heads have their own
    coefficients, which are left out.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(root, pdk, "libs.ref", "sky130_fd_pr", "spice",
                        f"sky130_fd_pr__res_high_po_{width_code}.model.spice")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = _COEFFICIENT.match(line.strip())
            if match:
                if match.group(1) in values:
                    raise RuntimeError(f"{match.group(1)} given twice in {path}")
                values[match.group(1)] = float(match.group(2))
    return tuple(_need(values, f"vc{order}_body", path) for order in (1, 2, 3))


# ------------------------------------------------------------------------------
# cap_mim_m3_1
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def mim_corner(corner_name):
    corner = CORNERS[corner_name]
    filename = f"parameters_cap_{corner.cap}.spice"
    values = read_parameters(filename)
    return (_need(values, "sw_cap_mim_ca", filename), _need(values, "sw_cap_mim_dw", filename) * 1e6)


def mim_capacitance(width, length, multiplier=1, corner="tt"):
    """Farads of a cap_mim_m3_1 array, drawn sizes in um."""
    area_cap, grow = mim_corner(corner)
    return multiplier * area_cap * (width + grow) * (length + grow)


def mim_side(farads, multiplier, corner="tt"):
    """Side in um of a square unit so that the array gives the wanted value."""
    area_cap, grow = mim_corner(corner)
    return (farads / multiplier / area_cap) ** 0.5 - grow


# ------------------------------------------------------------------------------
# RC spread
# ------------------------------------------------------------------------------

def rc_ratio(corner, width=0.35, length=376.0, cap_side=10.0):
    """RC product at a corner over its value at tt, 27 C."""
    typical = resistance(width, length, "tt") * mim_capacitance(cap_side, cap_side, 1, "tt")
    return resistance(width, length, corner) * mim_capacitance(cap_side, cap_side, 1, corner) / typical


def thermal_density(ohms, temp):
    """One-sided voltage noise density squared, V^2/Hz."""
    return 4 * BOLTZMANN * (temp + KELVIN) * ohms
