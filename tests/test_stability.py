# ------------------------------------------------------------------------------
# test_stability.py   readings, worst figures and decks of the stability bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from telemetry import loop, margin, netlist, stability

ROOT = Path(__file__).resolve().parent.parent
FLAT = ROOT / "tests" / "cases" / "integrator_first_flat.spice"


def reading(dm, cm):
    return margin.Margin(10e6, dm, 1), margin.Margin(2e6, cm, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margins_in_either_order(order):
    readings = [reading(70.0, 80.0), reading(60.0, 85.0), reading(75.0, 65.0)][::order]
    assert stability.worst_margins(readings) == (60.0, 65.0)


def test_no_readings_fail():
    with pytest.raises(margin.MarginError):
        stability.worst_margins([])


@pytest.mark.parametrize("order", [1, -1])
def test_least_vds_in_either_order(order):
    values = {"TAIL": [336.0, 290.5][::order], "TAILC": [301.0, 412.0][::order]}
    assert stability.least_vds(values) == {"TAIL": 290.5, "TAILC": 301.0}


def test_empty_tail_reading_fails():
    with pytest.raises(netlist.NetlistError):
        stability.least_vds({"TAIL": [300.0], "TAILC": []})


def test_typical_peaks():
    # the loop scales both integrators to at most TYPICAL_PEAK at tt
    peaks = stability.typical_peaks()
    for name in ("first", "second"):
        assert loop.TYPICAL_PEAK / 2 < peaks[name] <= loop.TYPICAL_PEAK + 1e-6
    assert peaks["first"] != pytest.approx(peaks["second"], abs=0.01)


def test_readings_of_the_second_stage():
    readings = stability.STAGES["second"].readings
    assert [(item.label, item.at_peak, item.clock) for item in readings] == [
        ("centre", False, "0"), ("peak", True, "0"), ("evaluating", True, "vdd")]
    assert [item.label for item in stability.STAGES["first"].readings] == ["centre", "peak"]


def second_fixture(item):
    latch = stability.DECIDED if item.evaluating else ""
    return stability.STAGES["second"].fixture.format(cell="integrator_second", clock=item.clock, latch=latch)


def test_comparator_clock_and_latch_in_the_decks():
    reset, _, evaluating = stability.STAGES["second"].readings
    assert "xload outp outn 0 vdd q qb dout vdd 0 comparator" in second_fixture(reset)
    assert ".nodeset" not in second_fixture(reset)
    text = second_fixture(evaluating)
    assert "xload outp outn vdd vdd q qb dout vdd 0 comparator" in text
    assert ".nodeset v(xload.op)={vdd} v(xload.om)=0" in text
    assert "rtipp xload.op vdd 1meg" in text and "rtipm xload.om 0 1meg" in text
    deck = stability.deck(stability.STAGES["second"], "h.spice", "c.spice", text, [("v(xdut.tail)", "0")],
                          0.39, "run", evaluating=True)
    assert "let latch = v(xload.op) - v(xload.om)" in deck
    assert ".param voff=0.39 " in deck


def test_first_stage_load_is_the_kit_resistor():
    text = stability.STAGES["first"].fixture.format(cell="integrator_first", clock="", latch="")
    assert "xnextp outp cm_src 0 r21_line" in text
    assert "xnextn outn cm_src 0 r21_line" in text
    deck = stability.deck(stability.STAGES["first"], "h.spice", "c.spice", text, [], 0.0, "run",
                          ["/root/build/netlist/next_stage.spice"])
    assert ".include /root/build/netlist/next_stage.spice" in deck


FAKE = """* fake operating point
r1 a 0 1k
.control
op
let out_p = 1.1
let out_n = 0.7
let offset = 0.0001
print out_p out_n offset
{latch}
.endc
.end
"""


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("latch,message", [
    ("1.79", ""), ("0.01", "not decided"), ("-1.79", "not decided"), ("", "latch missing")])
def test_undecided_latch_is_refused(tmp_path, latch, message):
    line = f"let latch = {latch}\nprint latch" if latch else ""
    path = tmp_path / "evaluating.sp"
    path.write_text(FAKE.format(latch=line))
    if not message:
        values = stability.simulate(str(path), str(tmp_path), evaluating=True)
        assert values["latch"] == pytest.approx(1.79)
        assert values["out_p"] - values["out_n"] == pytest.approx(0.4)
    else:
        with pytest.raises(RuntimeError, match=message):
            stability.simulate(str(path), str(tmp_path), evaluating=True)


def test_missing_next_stage_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(stability, "NEXT_STAGE", str(tmp_path / "next_stage.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FLAT))
    assert stability.main(["stability", "first"]) == 1
    assert not (tmp_path / "centre.sp").exists()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert stability.main(["stability", "second"]) == 1


# a DUT of gain 1000 with a 10 kohm output stage and its own common mode
STAND_IN = """
.subckt integrator_first VINP VINN D1P D1N OUTP OUTN VCM IBIAS VDD VSS BRKP BRKN CMS CMSBRK
rxp    VINP XP 1k
rxn    VINN XN 1k
rxpg   XP VSS 1g
rxng   XN VSS 1g
ecentre centre VSS VCM VSS 1
vshift shift centre {shift}
eoutp  drivep shift XP XN 500
eoutn  driven shift XN XP 500
routp  drivep OUTP 10k
routn  driven OUTN 10k
rbrkp  BRKP VSS 1g
rbrkn  BRKN VSS 1g
rcms   CMS VSS 1meg
rcmsb  CMSBRK VSS 1meg
rbias  VDD IBIAS 100k
.ends

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
rbody r0 r1 {{l*1k}}
.ends
"""


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("offset", [0.0, 0.4])
def test_servo_sets_the_difference_and_draws_no_current(tmp_path, offset):
    stage = stability.STAGES["first"]
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(STAND_IN.format(shift=0.05))
    (tmp_path / "next_stage.spice").write_text(".subckt r21_line a b body\nr1 a b 100k\n.ends\n")
    fixture = stage.fixture.format(cell=stage.cell, clock="", latch="")
    deck = stability.deck(stage, tmp_path / "header.spice", tmp_path / "cells.spice", fixture, [], offset,
                          str(tmp_path / "run"), [tmp_path / "next_stage.spice"])
    (tmp_path / "run.sp").write_text(deck)
    values = stability.simulate(str(tmp_path / "run.sp"), str(tmp_path))

    # the 100 kohm load to VCM is all that the outputs drive at DC
    load = 100e3 / (100e3 + 10e3)
    assert (values["out_p"] + values["out_n"]) / 2 == pytest.approx(0.9 + 0.05 * load, abs=1e-5)
    assert values["out_p"] - values["out_n"] == pytest.approx(offset, abs=2e-3)
