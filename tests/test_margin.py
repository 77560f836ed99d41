# ------------------------------------------------------------------------------
# test_margin.py   Tian probe and phase margin
# ------------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from telemetry import margin

# two-pole loop, 1 kHz and 1 MHz, with a resistive load on the probe's drive side
DECK = """* probe check
e1 n1 0 y 0 -1000
r1 n1 n2 1k
c1 n2 0 {c1}
e2 n3 0 n2 0 1
r2 n3 x 1k
c2 x 0 {c2}
rload y 0 {rload}
vi x y dc 0 ac {{vac}}
ii 0 x dc 0 ac {{iac}}
.param vac=1 iac=0
.control
set num_threads=1
ac dec 100 10 100meg
let v1 = v(x)
let i1 = i(vi)
alterparam vac=0
alterparam iac=1
reset
ac dec 100 10 100meg
wrdata {out} ac1.v1 ac1.i1 v(x) i(vi)
.endc
.end
"""


def two_pole(frequency, rload):
    s = 2j * np.pi * frequency
    first = 1 / (1 + s * 1e3 * 1 / (2 * np.pi * 1e3 * 1e3))
    # r2 drives rload in parallel with c2
    load = 1 / (1 / rload + s / (2 * np.pi * 1e6 * 1e3))
    return 1000 * first * load / (1e3 + load)


@pytest.mark.usefixtures("ngspice")
def test_tian_probe_on_known_loop(tmp_path):
    out = tmp_path / "probe.txt"
    deck = tmp_path / "probe.sp"
    deck.write_text(DECK.format(c1=1 / (2 * np.pi * 1e6), c2=1 / (2 * np.pi * 1e9), rload=2e3, out=out))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    data = np.loadtxt(out)
    frequency = data[:, 0]
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4)]
    measured = margin.tian(*columns)
    expected = two_pole(frequency, 2e3)
    assert np.allclose(measured, expected, rtol=1e-3)

    found = margin.phase_margin(frequency, measured)
    reference = margin.phase_margin(frequency, expected)
    assert found.phase_margin_deg == pytest.approx(reference.phase_margin_deg, abs=0.2)
    assert 40 < found.phase_margin_deg < 70


def test_known_margin():
    frequency = np.logspace(0, 9, 2001)
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    result = margin.phase_margin(frequency, gain)
    # crossing near 0.786 MHz for a 1 MHz second pole
    crossover = result.crossover_hz
    expected = 180 - np.degrees(np.arctan(crossover / 100) + np.arctan(crossover / 1e6))
    assert result.phase_margin_deg == pytest.approx(expected, abs=0.1)
    assert result.phase_margin_deg == pytest.approx(52.0, abs=1.0)


def test_band_pass_loop_reads_highest_downward_crossing():
    # rises through 0 dB near 1 Hz and falls through it near 1 MHz, as an integrator broken at its capacitor
    frequency = np.logspace(-2, 9, 4001)
    s = 2j * np.pi * frequency
    gain = 1e5 * (s / (s + 2 * np.pi * 1.0)) / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 2e6)))
    result = margin.phase_margin(frequency, gain)
    assert result.crossings == 1
    assert 1e5 < result.crossover_hz < 1e7
    assert result.phase_margin_deg == pytest.approx(180 - 90 - np.degrees(np.arctan(result.crossover_hz / 2e6)), abs=0.5)


@pytest.mark.parametrize("peaking_first", [True, False])
def test_two_downward_crossings(peaking_first):
    # a resonance lifts the gain back above 0 dB; the later downward crossing decides
    frequency = np.logspace(2, 9, 6001)
    s = 2j * np.pi * frequency
    low = 2 * np.pi * 1e5
    high = 2 * np.pi * 5e7
    resonance = 2 * np.pi * (3e6 if peaking_first else 2e7)
    lift = (s**2 + 2 * 0.5 * resonance * s + resonance**2) / (s**2 + 2 * 0.01 * resonance * s + resonance**2)
    gain = 10 * lift / ((1 + s / low) * (1 + s / high))
    result = margin.phase_margin(frequency, gain)
    assert result.crossings == 2
    magnitude = np.abs(gain)
    last = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[-1]
    assert frequency[last] <= result.crossover_hz <= frequency[last + 1]
    assert result.crossover_hz > resonance / (2 * np.pi)


def test_unstable_loop_gives_negative_margin():
    frequency = np.logspace(0, 9, 2001)
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e5)))
    assert margin.phase_margin(frequency, gain).phase_margin_deg < 0


def test_no_crossing_fails():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(margin.MarginError, match="never falls through 0 dB"):
        margin.phase_margin(frequency, np.full(100, 0.5 + 0j))


def test_garbled_input_fails():
    frequency = np.logspace(0, 6, 100)
    gain = np.full(100, 10 + 0j)
    gain[50] = np.nan
    with pytest.raises(margin.MarginError):
        margin.phase_margin(frequency, gain)
    with pytest.raises(margin.MarginError):
        margin.phase_margin(frequency[:50], gain)
    with pytest.raises(margin.MarginError):
        margin.tian(np.ones(3), np.ones(3), np.ones(2), np.ones(3))
