# ------------------------------------------------------------------------------
# test_noise_first_deck.py   noise figure and operating-point guard
# ------------------------------------------------------------------------------
"""The deck runs against a stand-in integrator whose only noise is one resistor
at its input, and a stand-in kit resistor built like the kit's, so the figure
has an exact answer that also catches load noise counted by mistake."""

import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "noise_first.sp"
INCLUDE = ".include $ROOT/build/netlist/next_stage.spice"
BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 10e3

pytestmark = pytest.mark.usefixtures("ngspice")

# with a 10 kohm output stage into the 10 kohm load the load's own noise would
# reach the input at the level of the source resistor's
STAND_IN = """
.subckt integrator_first VINP VINN D1P D1N OUTP OUTN VCM IBIAS VDD VSS
rsource VINP sum {source}
eoutp   drivep shift sum VINN 0.5
eoutn   driven shift VINN sum 0.5
ecentre centre VSS VCM VSS 1
vshift  shift centre {shift}
routp   drivep OUTP {output} noisy=0
routn   driven OUTN {output} noisy=0
rbias   VDD IBIAS 60k noisy=0
.ends

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub poly_body l=l
.ends

.subckt poly_body r0 r1 b l=1
rhead r0 rb 1k
rbody rb r1 {{l*1k}}
.ends

.subckt r21_line a b body
xr0 a r21_1 body sky130_fd_pr__res_high_po_0p35 l=4
xr1 r21_1 b body sky130_fd_pr__res_high_po_0p35 l=4
.ends
.csparam r21_units=2
.param vdd=1.8
"""


def run_deck(tmp_path, shift=0.0, output="10k"):
    text = DECK.read_text()
    assert INCLUDE in text
    text = text.replace(INCLUDE, STAND_IN.format(source=SOURCE_OHMS, shift=shift, output=output))
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(vn_uvrms|out_cm|out_dm)\s*=\s*(\S+)", done.stdout, flags=re.M))
    return done, {key: float(value) for key, value in figures.items()}


def test_deck_instantiates_integrator_first_alone():
    instances = [line.split() for line in DECK.read_text().splitlines() if line[:1].lower() == "x"]
    assert sorted({words[-1] if "=" not in words[-1] else words[-2] for words in instances}) == \
        ["integrator_first", "r21_line"]


def test_noise_of_the_integrator_alone(tmp_path):
    done, figures = run_deck(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["out_cm"] == pytest.approx(0.9, abs=1e-6)
    band = 20e3 - 10
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * SOURCE_OHMS * band)
    assert figures["vn_uvrms"] == pytest.approx(expected * 1e6, rel=2e-3)


@pytest.mark.parametrize("shift,fails", [(0.04, False), (0.06, True), (-0.06, True)])
def test_output_away_from_vcm_fails(tmp_path, shift, fails):
    done, figures = run_deck(tmp_path, shift, output="1m")
    if fails:
        assert done.returncode != 0
        assert "more than 50 mV from VCM" in done.stdout
        assert "vn_uvrms" not in figures
    else:
        assert done.returncode == 0, done.stdout[-2000:]
        assert figures["out_cm"] == pytest.approx(0.9 + shift, abs=1e-5)


def test_servo_draws_no_current_from_the_outputs(tmp_path):
    # a 10 kohm output stage keeps its own common mode only if the bench draws nothing
    done, figures = run_deck(tmp_path, 0.04)
    assert done.returncode == 0, done.stdout[-2000:]
    load = 10e3 / (10e3 + 10e3)
    assert figures["out_cm"] == pytest.approx(0.9 + 0.04 * load, abs=1e-5)
    assert figures["out_dm"] == pytest.approx(0.0, abs=1e-6)
