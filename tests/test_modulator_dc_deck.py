# ------------------------------------------------------------------------------
# test_modulator_dc_deck.py   bit sampler and power of the modulator_dc deck
# ------------------------------------------------------------------------------
"""The deck runs against a stand-in modulator whose DOUT pattern and loads are
known, so its mean and power have exact answers."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "modulator_dc.sp"
PERIOD = 195.3125e-9
FIRST_EDGE = 400e-9
VDD = 1.8



def pattern(cycles=320):
    # ones in 3 of every 4 periods but for a few, and zeros that sit a little above or below 0 V
    bits = [0 if k % 4 == 1 else 1 for k in range(cycles)]
    for k in (100, 101, 200, 250):
        bits[k] = 0
    return bits


def stand_in(bits):
    points = ["0 0"]
    level = 0.0
    for k, bit in enumerate(bits):
        start = FIRST_EDGE + (k - 1) * PERIOD + PERIOD / 2 + 3e-9
        if start <= 0:
            start = 1e-9 * (k + 1)
        new = VDD if bit else (2e-7 if k % 2 else -4e-6)
        points.append(f"{start:.6e} {level:.6e}")
        points.append(f"{start + 0.2e-9:.6e} {new:.6e}")
        level = new
    pwl = " ".join(points)
    return "\n".join([
        ".subckt modulator VINP VINN VREFP VREFN VCM IBIAS CLK EN DOUT VDD VSS",
        "rload VDD VSS 3.6k",
        "ren   EN VSS 1meg",
        "vout1p OUT1P VSS 1.2",
        "vout1n OUT1N VSS 0.7",
        "vout2p OUT2P VSS 0.6",
        "vout2n OUT2N VSS 0.9",
        "rref  VREFP VREFN 80k",
        "rbias IBIAS VSS 65k",
        f"vbits DOUT VSS pwl({pwl})",
        ".ends",
    ])


def run_deck(tmp_path, bits, stop=None):
    text = DECK.read_text()
    text = text.replace(".include $ROOT/spice/modulator.spice", stand_in(bits))
    if stop:
        text = re.sub(r"^\.tran (\S+) \S+", rf".tran \1 {stop}", text, flags=re.M)
    text = text.replace(".end\n", f".param vdd={VDD}\n.param vin=0.4\n.end\n")
    text = text.replace("\n.param vin=0.4\n", f"\n.param vdd={VDD}\n.param vin=0.4\n", 1)
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(mean|power_uw|peak1_v|peak2_v)\s*=\s*(\S+)", done.stdout, flags=re.M))
    return done, {key: float(value) for key, value in figures.items()}


def test_mean_and_power(tmp_path):
    bits = pattern()
    done, figures = run_deck(tmp_path, bits)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["mean"] == pytest.approx(sum(bits[64:320]) / 256, abs=1e-6)

    supply = VDD * 3600 / 3601
    current = 0.8 / (80e3 + 200)
    bias = 10e-6 * (65e3 * 10e6 / (65e3 + 10e6))
    expected = supply**2 / 3600 + current**2 * 80e3 + bias**2 / 65e3
    assert figures["power_uw"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_mean_counts_only_the_last_256_periods(tmp_path):
    bits = [1] * 64 + [0] * 256
    _, figures = run_deck(tmp_path, bits)
    assert figures["mean"] == pytest.approx(0.0, abs=1e-6)


def test_truncated_run_fails(tmp_path):
    done, figures = run_deck(tmp_path, pattern(), stop="30u")
    assert "mean" not in figures
    assert "no DOUT sample" in done.stdout


def test_stream_and_peaks(tmp_path):
    bits = pattern()
    done, figures = run_deck(tmp_path, bits)
    stream = [int(bit) for _, bit in re.findall(r"^bit (\d+) (\d)", done.stdout, flags=re.M)]
    assert stream == bits[1:320]

    # one output positive, the other negative, so a sign slip shows
    assert figures["peak1_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["peak2_v"] == pytest.approx(0.3, abs=1e-6)
