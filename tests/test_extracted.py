# ------------------------------------------------------------------------------
# test_extracted.py   stability and capacitance benches on a flat netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from telemetry import capacitance, netlist, stability

ROOT = Path(__file__).resolve().parent.parent
FLAT = (ROOT / "tests" / "cases" / "integrator_first_flat.spice").read_text()
SCHEMATIC_FIRST = (ROOT / "build" / "netlist" / "integrator_first.spice").read_text()
SCHEMATIC_SECOND = (ROOT / "build" / "netlist" / "integrator_second.spice").read_text()
FIRST = stability.STAGES["first"]

# C1 of one side: eight 11.7 um units at about 2.1 fF/um^2 with the kit's edge growth
C1 = 2.2468e-12
C2 = 1.8003e-12


def prepared(text, reference=None):
    result, _ = stability.prepared_netlist(text, FIRST, reference)
    return netlist.subcircuit(result, "integrator_first")


def nodes_of(circuit, model_or_value):
    return sorted(tuple(device.nodes) for device in circuit.devices if device.model == model_or_value)


# ------------------------------------------------------------------------------
# Differential break
# ------------------------------------------------------------------------------

def test_flat_netlist_moves_every_unit_and_wiring_capacitor():
    probed = prepared(FLAT)
    mims = [tuple(device.nodes) for device in probed.devices if device.model == capacitance.MIM_MODEL]
    assert mims.count(("XP", "BRKP")) == 8
    assert mims.count(("XN", "BRKN")) == 8
    assert ("XP", "OUTN") not in mims and ("XN", "OUTP") not in mims

    # Miller and sense units stay on the outputs
    assert mims.count(("ZP", "OUTP")) == 3
    assert mims.count(("ZN", "OUTN")) == 3
    assert ("CMS", "OUTP") in mims and ("CMS", "OUTN") in mims

    wiring = {device.name: device.nodes for device in probed.devices if device.name.startswith("C")}
    assert wiring["C2"] == ["XP", "BRKP"]
    assert wiring["C3"] == ["BRKN", "XN"]
    assert wiring["C10"] == ["OUTP", "OUTN"]
    assert wiring["C0"] == ["XP", "VSS"]


def test_flat_netlist_probe_ports_and_sense_gate():
    probed = prepared(FLAT)
    assert probed.ports == ["VINP", "VINN", "D1P", "D1N", "OUTP", "OUTN", "VCM", "IBIAS", "VDD", "VSS",
                            "BRKP", "BRKN", "CMS", "CMSBRK"]
    gates = [device for device in probed.devices if device.is_mosfet and device.nodes[1] == "CMSBRK"]
    assert [device.nodes for device in gates] == [["CMC", "CMSBRK", "TAILC", "VSS"]]
    assert not probed.gates_on("CMS")


def test_moved_capacitance_holds_units_and_wiring_apart():
    _, units, wiring = stability.feedback_moves(netlist.subcircuit(FLAT, "integrator_first"))
    assert units == pytest.approx([C1, C1], rel=2e-4)
    assert wiring == pytest.approx([1.18e-15, 1.21e-15], rel=1e-6)


def test_flat_netlist_tails_by_drain_net():
    circuit = netlist.subcircuit(FLAT, "integrator_first")
    tails = stability.tail_devices(circuit, FIRST.tails)
    assert [(tail.net, tail.drain, tail.source) for tail in tails] == [
        ("TAIL", "TAIL", "VSS"), ("TAIL", "TAIL", "VSS"),
        ("TAILC", "TAILC", "VSS"), ("TAILC", "TAILC", "VSS"), ("TAILC", "TAILC", "VSS"), ("TAILC", "TAILC", "VSS")]
    # the input pair shares TAIL but not VSS
    assert all(tail.device.nodes[1] == "VBN" for tail in tails)


def test_missing_tail_fails():
    text = FLAT.replace("TAILC VBN VSS VSS", "TAILC VBN TAIL VSS").replace("VSS VBN TAILC VSS", "TAIL VBN TAILC VSS")
    with pytest.raises(netlist.NetlistError, match="no tail device from TAILC"):
        stability.tail_devices(netlist.subcircuit(text, "integrator_first"), FIRST.tails)


def test_schematic_reference_is_c1():
    assert stability.schematic_capacitance("integrator_first") == pytest.approx([C1, C1], rel=1e-4)
    assert stability.schematic_capacitance("integrator_second") == pytest.approx([C2, C2], rel=1e-4)


def unit_lines(text, nodes):
    return [line for line in text.splitlines() if f" {nodes} {capacitance.MIM_MODEL}" in line]


@pytest.mark.parametrize("side", ["XP OUTN", "XN OUTP"])
def test_unit_left_out_of_the_move_is_refused(side):
    line = unit_lines(FLAT, side)[3]
    text = FLAT.replace(line, line.replace(side, side.split()[0] + " a_3300_700#"))
    with pytest.raises(netlist.NetlistError, match="half-broken loop"):
        prepared(text)


def test_wiring_across_the_break_moves_whatever_its_size():
    for old in ("C2 XP OUTN 1.18f", "C3 OUTP XN 1.21f"):
        text = FLAT.replace(old, old.rsplit(" ", 1)[0] + " 110f")
        moved = prepared(text).device(old.split()[0])
        assert "OUTN" not in moved.nodes and "OUTP" not in moved.nodes


@pytest.mark.parametrize("reference", [[C1 * 1.02, C1], [C1, C1 * 0.98]])
def test_reference_off_on_either_side_is_refused(reference):
    with pytest.raises(netlist.NetlistError, match="half-broken loop"):
        prepared(FLAT, reference)


def test_transistor_across_the_break_is_refused():
    text = FLAT.replace("C2 XP OUTN 1.18f", "X200 OUTN XP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1")
    with pytest.raises(netlist.NetlistError, match="X200"):
        prepared(text)


def test_second_stage_moves_from_the_zero_resistor_node():
    # a wiring capacitor from the summing node to the far output, as an extraction has
    text = SCHEMATIC_SECOND.replace("\n.ends", "\nCW1 XP OUTN 5f\n.ends", 1)
    circuit = netlist.subcircuit(text, "integrator_second")
    changes, units, wiring = stability.feedback_moves(circuit)
    assert changes["XC2P"] == {"OUTN": "BRKP"}
    assert changes["XC2N"] == {"OUTP": "BRKN"}
    assert changes["CW1"] == {"OUTN": "BRKP"}
    assert "XCCP" not in changes and "XCSP" not in changes
    assert units == pytest.approx([C2, C2], rel=1e-4)
    assert wiring == pytest.approx([5e-15, 0.0], abs=1e-20)


# ------------------------------------------------------------------------------
# Pieces of nets
# ------------------------------------------------------------------------------

def test_sense_gate_on_a_piece_of_cms():
    text = FLAT.replace("CMC CMS TAILC VSS", "CMC CMS__1 TAILC VSS")
    text = text.replace(".ends", "R0 CMS CMS__1 8.2\nC40 CMS__1 VSS 0.3f\n.ends")
    probed = prepared(text)
    assert probed.ports[-2:] == ["CMS__1", "CMSBRK"]
    assert probed.device("R0").nodes == ["CMS", "CMS__1"]
    assert probed.device("C40").nodes == ["CMS__1", "VSS"]
    gates = sorted(device.nodes[1] for device in probed.devices if device.is_mosfet and device.nodes[0] == "CMC")
    assert gates == ["CMC", "CMSBRK"]


def test_sense_gates_on_two_pieces_fail():
    text = FLAT.replace("CMC CMS TAILC VSS", "CMC CMS__1 TAILC VSS")
    text = text.replace(".ends", "X300 CMC CMS__2 TAILC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends")
    with pytest.raises(netlist.NetlistError, match="several pieces of CMS"):
        prepared(text)


def test_unit_on_a_piece_of_the_output_is_moved():
    line = unit_lines(FLAT, "XP OUTN")[0]
    text = FLAT.replace(line, line.replace("XP OUTN", "XP OUTN__2"))
    probed = prepared(text)
    name = line.split()[0]
    assert probed.device(name).nodes == ["XP", "BRKP"]


def test_net_pieces():
    assert netlist.on_net("CMS__12", "cms")
    assert netlist.on_net("CMS", "CMS")
    assert not netlist.on_net("CMSBRK", "CMS")
    assert not netlist.on_net("XPX", "XP")


# ------------------------------------------------------------------------------
# Capacitance bench
# ------------------------------------------------------------------------------

def test_capacitance_of_schematic():
    total = capacitance.netlist_capacitance(SCHEMATIC_FIRST + SCHEMATIC_SECOND)
    assert total == pytest.approx(2 * (C1 + C2), rel=1e-4)


def test_capacitance_of_flat_netlist_counts_units_only():
    flat = capacitance.cell_capacitance(netlist.subcircuit(FLAT, "integrator_first"))
    schematic = capacitance.cell_capacitance(netlist.subcircuit(SCHEMATIC_FIRST, "integrator_first"))
    assert flat == pytest.approx(schematic, rel=1e-9)
    assert flat == pytest.approx([C1, C1], rel=1e-4)
    assert capacitance.netlist_capacitance(FLAT + SCHEMATIC_SECOND) == pytest.approx(2 * (C1 + C2), rel=1e-4)


def test_capacitance_units_in_magic_scale():
    text = FLAT.replace("l=11.7 w=11.7", "l=1.17e+07u w=1.17e+07u")
    sides = capacitance.cell_capacitance(netlist.subcircuit(text, "integrator_first"))
    assert sides == pytest.approx([C1, C1], rel=1e-4)


def test_capacitance_without_integrating_units_fails():
    text = FLAT.replace(f"XP OUTN {capacitance.MIM_MODEL}", f"XP a_1_1# {capacitance.MIM_MODEL}")
    with pytest.raises(netlist.NetlistError, match="no sky130_fd_pr__cap_mim_m3_1 from XP to OUTN"):
        capacitance.cell_capacitance(netlist.subcircuit(text, "integrator_first"))


def test_capacitance_unit_without_size_fails():
    line = unit_lines(FLAT, "XN OUTP")[0]
    text = FLAT.replace(line, line.replace(" w=11.7", ""))
    with pytest.raises(netlist.NetlistError, match="has no w"):
        capacitance.cell_capacitance(netlist.subcircuit(text, "integrator_first"))


def test_capacitance_needs_both_cells():
    with pytest.raises(netlist.NetlistError, match="no subcircuit integrator_second"):
        capacitance.netlist_capacitance(FLAT)


def test_floating_remark_is_dropped():
    text = FLAT.replace("C0 XP VSS 8.42f", "C0 XP VSS 8.42fF **FLOATING")
    device = netlist.subcircuit(text, "integrator_first").device("C0")
    assert device.nodes == ["XP", "VSS"]
    assert capacitance.element_capacitance(device) == pytest.approx(8.42e-15)
