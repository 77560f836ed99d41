# ------------------------------------------------------------------------------
# test_netlist.py   subcircuit reading and the stability probe's rewiring
# ------------------------------------------------------------------------------

import pytest

from telemetry import netlist, stability

CELL = """* test cell
.subckt integrator_first VINP VINN D1P D1N OUTP OUTN VCM IBIAS VDD VSS
XC1P XP OUTN sky130_fd_pr__cap_mim_m3_1 W=11.7 L=11.7 MF=8 m=8
XC1N XN OUTP sky130_fd_pr__cap_mim_m3_1 W=11.7 L=11.7 MF=8 m=8
XMC1 CMC CMS TAILC VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMC2 CMD VCM TAILC VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
XMTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=120 nf=12 m=1
XRSP CMS OUTP VSS sky130_fd_pr__res_high_po_0p35 L=537 mult=1 m=1
.ends
"""


def test_reads_devices_and_parameters():
    circuit = netlist.subcircuit(CELL, "integrator_first")
    assert circuit.ports[:2] == ["VINP", "VINN"]
    device = circuit.device("XMC1")
    assert device.nodes == ["CMC", "CMS", "TAILC", "VSS"]
    assert device.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert device.parameters["w"] == "4"
    assert netlist.number(circuit.device("XC1P").parameters["m"]) == 8


@pytest.mark.parametrize("text,value", [("2.2p", 2.2e-12), ("356.44", 356.44), ("1meg", 1e6), ("10u", 1e-5), ("3k", 3e3)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


def test_bad_number_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.number("abc")


def test_probe_rewiring():
    text, circuit = stability.prepared_netlist(CELL, stability.STAGES["first"])
    probed = netlist.subcircuit(text, "integrator_first")
    assert probed.ports[-4:] == ["BRKP", "BRKN", "CMS", "CMSBRK"]
    assert probed.device("XC1P").nodes == ["XP", "BRKP"]
    assert probed.device("XC1N").nodes == ["XN", "BRKN"]
    assert probed.device("XMC1").nodes == ["CMC", "CMSBRK", "TAILC", "VSS"]
    # only the CMFB gate moves; the sense resistor stays on CMS
    assert probed.device("XRSP").nodes[0] == "CMS"
    assert probed.device("XMC2").nodes[1] == "VCM"
    assert [tail.device.name for tail in stability.tail_devices(circuit, ["TAIL"])] == ["XMTAIL"]


def test_capacitor_on_wrong_output_fails():
    wrong = CELL.replace("XC1P XP OUTN", "XC1P XP OUTP")
    with pytest.raises(netlist.NetlistError, match="must run from its summing node to OUTN"):
        stability.prepared_netlist(wrong, stability.STAGES["first"])


def test_missing_sense_gate_fails():
    with pytest.raises(netlist.NetlistError, match="no transistor gate on CMS"):
        stability.prepared_netlist(CELL.replace("CMC CMS TAILC", "CMC CMX TAILC"), stability.STAGES["first"])


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.subcircuit(CELL, "integrator_second")


def test_partial_sweep_fails(tmp_path):
    import numpy as np

    path = tmp_path / "run.txt"
    frequency = np.logspace(-2, 6, 161)
    np.savetxt(path, np.column_stack([frequency] + [np.ones(161)] * 12))
    with pytest.raises(stability.margin.MarginError, match="not a whole sweep"):
        stability.read_run(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(OSError):
        stability.read_run(tmp_path / "none.txt")


SECOND = """.subckt integrator_second INP INN D2P D2N OUTP OUTN VCM IBIAS VDD VSS
XR21P XP INP VSS sky130_fd_pr__res_high_po_0p35 L=356.44 mult=1 m=1
XR21N INN XN VSS sky130_fd_pr__res_high_po_0p35 L=356.44 mult=1 m=1
XRD2P XP D2P VSS sky130_fd_pr__res_high_po_0p35 L=686.85 mult=1 m=1
.ends
"""


def test_r21_units():
    assert netlist.r21_units(SECOND) == [pytest.approx(356.44)]
    lines = netlist.next_stage_text(SECOND, "cells.spice").splitlines()
    assert lines[1:] == [".subckt r21_line a b body",
                         "xr0 a b body sky130_fd_pr__res_high_po_0p35 l=356.44 mult=1 m=1",
                         ".ends r21_line", ".csparam r21_units=1"]


def test_r21_of_another_kind_fails():
    with pytest.raises(netlist.NetlistError, match="not a sky130_fd_pr__res_high_po_0p35"):
        netlist.r21_units(SECOND.replace("XR21P XP INP VSS sky130_fd_pr__res_high_po_0p35",
                                         "XR21P XP INP VSS sky130_fd_pr__res_high_po_1p41"))


@pytest.mark.parametrize("change,message", [
    (("L=356.44 mult=1 m=1\nXR21N", "L=356.44 mult=1 m=2\nXR21N"), "multiplier"),
    (("INN XN VSS sky130_fd_pr__res_high_po_0p35 L=356.44", "INN XN VSS sky130_fd_pr__res_high_po_0p35 L=356.45"),
     "differs between the sides"),
    (("XR21N INN XN", "XR21N INN XM"), "INN"),
    (("L=356.44 mult=1 m=1\nXR21N", "mult=1 m=1\nXR21N"), "no length"),
])
def test_bad_r21_fails(change, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.r21_units(SECOND.replace(*change))


# a flat extraction: R21 as three units in series, their inner nets numbered,
# each unit with a wiring capacitor, and the units listed out of order
CHAIN = """.subckt integrator_second INP INN D2P D2N OUTP OUTN VCM IBIAS VDD VSS
X3 a_10_20# XP VSS sky130_fd_pr__res_high_po_0p35 l=118.9 mult=1 m=1
X1 INP a_5_20# VSS sky130_fd_pr__res_high_po_0p35 l=118.7 mult=1 m=1
X2 a_5_20# a_10_20# VSS sky130_fd_pr__res_high_po_0p35 l=118.8 mult=1 m=1
X4 a_30_20# XN__1 VSS sky130_fd_pr__res_high_po_0p35 l=118.9 mult=1 m=1
X5 INN a_20_20# VSS sky130_fd_pr__res_high_po_0p35 l=118.7 mult=1 m=1
X6 a_20_20# a_30_20# VSS sky130_fd_pr__res_high_po_0p35 l=118.8 mult=1 m=1
C0 a_5_20# VSS 1.2f
C1 a_10_20# VSS 1.3f
X7 XP D2P VSS sky130_fd_pr__res_high_po_0p35 l=100 mult=1 m=1
.ends
"""


def test_r21_follows_the_whole_chain():
    assert netlist.r21_units(CHAIN) == [pytest.approx(118.7), pytest.approx(118.8), pytest.approx(118.9)]
    lines = netlist.next_stage_text(CHAIN, "cells.spice").splitlines()
    assert lines[2:5] == ["xr0 a r_1 body sky130_fd_pr__res_high_po_0p35 l=118.7 mult=1 m=1",
                          "xr1 r_1 r_2 body sky130_fd_pr__res_high_po_0p35 l=118.8 mult=1 m=1",
                          "xr2 r_2 b body sky130_fd_pr__res_high_po_0p35 l=118.9 mult=1 m=1"]


def test_broken_chain_fails():
    with pytest.raises(netlist.NetlistError, match="continue the line"):
        netlist.r21_units(CHAIN.replace("X2 a_5_20# a_10_20#", "X2 a_5_20# a_11_20#"))


def test_next_stage_of_the_schematic():
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "build" / "netlist" / "integrator_second.spice"
    assert sum(netlist.r21_units(path.read_text())) == pytest.approx(356.44, rel=0.01)


def test_next_stage_command_fails_on_a_missing_file(tmp_path, capsys):
    assert netlist.main(["netlist", "next-stage", str(tmp_path / "none.spice")]) == 1
    assert netlist.main(["netlist", "next-stage"]) == 2
