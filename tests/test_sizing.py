# ------------------------------------------------------------------------------
# test_sizing.py   noise-budget sizing and the schematics' values
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from telemetry import kit, loop, netlist, sizing

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"


@pytest.fixture(scope="module")
def real():
    return sizing.chosen_design().real


@pytest.fixture(scope="module")
def best(real):
    return sizing.optimise(real)


def test_resistor_limit_meets_line_delay():
    limit = sizing.max_resistance()
    length = kit.resistor_length(sizing.WIDTH, limit)
    delay = kit.resistance(sizing.WIDTH, length, "ss_hot") * kit.resistor_capacitance(sizing.WIDTH, length, "ss_hot") / 6
    assert delay == pytest.approx(sizing.LINE_LIMIT / loop.CLOCK_HZ, rel=1e-3)


def test_bounds_hold(best):
    limit = sizing.max_resistance()
    for ohms in (best.r1, best.r21, best.rd2, best.rz):
        assert ohms <= limit * (1 + 1e-9)
    for farads in (best.c1, best.c2):
        assert farads >= sizing.CAP_MIN * (1 - 1e-9)


def test_noise_within_budget(best):
    total = math.hypot(best.noise_first_uv, best.noise_second_uv)
    assert total <= sizing.BUDGET_UV * 1.001


def test_first_stage_noise_formula(best):
    # four resistors of R1 at 125 C, differential, 10 Hz to 20 kHz
    expected = math.sqrt(16 * kit.BOLTZMANN * (125 + 273.15) * best.r1 * (20e3 - 10)) * 1e6
    assert best.noise_first_uv == pytest.approx(expected, rel=1e-9)


def test_optimum_is_a_minimum(real, best):
    for share in (best.share_first - sizing.STEP, best.share_first + sizing.STEP):
        if 0 < share < 1:
            assert sizing.size(real, share).total_capacitance >= best.total_capacitance * (1 - 1e-9)


def test_saving_against_uniform(real, best):
    reference = sizing.uniform(real)
    assert reference.share_first == 0.5
    assert best.total_capacitance < reference.total_capacitance


def test_loop_gains_realised(real, best):
    fs = loop.CLOCK_HZ
    assert 1 / (best.r1 * best.c1 * fs) == pytest.approx(real.a1, rel=1e-9)
    assert 1 / (best.r21 * best.c2 * fs) == pytest.approx(real.k21, rel=1e-9)
    assert 1 / (best.rd2 * best.c2 * fs) == pytest.approx(real.kd2, rel=1e-9)
    assert best.rz * best.c2 * fs == pytest.approx(real.tau_z, rel=1e-9)


# ------------------------------------------------------------------------------
# Schematic values
# ------------------------------------------------------------------------------

# a device by name, or a resistor line by the nets at its ends
DEVICES = {
    "integrator_first": {"XRINP": "RIN", "XRINN": "RIN", "XRD1P": "RD1", "XRD1N": "RD1", "XC1P": "C1", "XC1N": "C1"},
    "integrator_second": {("INP", "XP"): "R21", ("INN", "XN"): "R21", ("D2P", "XP"): "RD2", ("D2N", "XN"): "RD2",
                          "XRZP": "RZ", "XRZN": "RZ", "XC2P": "C2", "XC2N": "C2"},
}


def device_value(device):
    if "res_high_po_0p35" in device.model:
        return kit.resistance(0.35, netlist.number(device.parameters["l"]))
    if "cap_mim_m3_1" in device.model:
        return kit.mim_capacitance(netlist.number(device.parameters["w"]), netlist.number(device.parameters["l"]),
                                   netlist.number(device.parameters.get("m", "1")))
    raise AssertionError(f"{device.name} is a {device.model}, not a 0.35 um res_high_po or a MIM")


def value(circuit, name):
    if isinstance(name, tuple):
        return sum(device_value(device) for device in netlist.resistor_line(circuit, *name))
    return device_value(circuit.device(name))


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_schematic_matches_sizing(cell, best):
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist"
    circuit = netlist.subcircuit(path.read_text(), cell)
    wanted = sizing.drawn(best)
    for name, key in DEVICES[cell].items():
        target = wanted[key].ohms if hasattr(wanted[key], "ohms") else wanted[key].farads
        assert value(circuit, name) == pytest.approx(target, rel=0.01), name
