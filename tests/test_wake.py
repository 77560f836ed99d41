# ------------------------------------------------------------------------------
# test_wake.py   wake-up count of the modulator_wake bench
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from telemetry import loop, wake

DECK = Path(__file__).resolve().parent.parent / "benches" / "modulator_wake.sp"
PATTERN = [1, 1, 1, 0]


def steady(count):
    return (PATTERN * count)[:count]


def quiet_peaks(count):
    return np.full((count, 2), 0.3)


def test_deck_timing_matches():
    text = DECK.read_text()
    assert "param en_rise={first_edge + 104.25*period}" in text
    assert re.search(r"^\.param period=195\.3125n$", text, re.M)
    assert re.search(r"^\.param first_edge=400n$", text, re.M)
    assert re.search(r"^\.param vin=0\.4$", text, re.M)
    stop = float(re.search(r"^\.tran \S+ (\S+)u$", text, re.M).group(1)) * 1e-6
    assert wake.edges()[-1] < stop
    assert wake.EDGES_BEFORE == 104 and wake.VIN == 0.4


def test_target_and_limit():
    assert 0.5 + wake.VIN / (2 * loop.FULL_SCALE) == pytest.approx(0.75)
    assert loop.SWING_LIMIT == pytest.approx(0.88)


def test_settled_from_the_start():
    assert wake.wake_cycle(steady(320), quiet_peaks(320)) == 1


def test_late_start_known_answer():
    # windows from cycle 7 hold 47 or 48 ones, from cycle 6 only 46 (0.719)
    bits = [0] * 8 + steady(312)
    assert wake.wake_cycle(bits, quiet_peaks(320)) == 7


@pytest.mark.parametrize("column", [0, 1])
def test_peak_over_the_limit_either_output(column):
    peaks = quiet_peaks(320)
    peaks[49, column] = 0.9
    assert wake.wake_cycle(steady(320), peaks) == 51


def test_no_wake_up_fails():
    with pytest.raises(wake.WakeError, match="no wake-up"):
        wake.wake_cycle([0] * 320, quiet_peaks(320))
    peaks = quiet_peaks(320)
    peaks[-1, 0] = 1.0
    with pytest.raises(wake.WakeError, match="no wake-up"):
        wake.wake_cycle(steady(320), peaks)


def waveforms(bits, vdd=1.8, spikes=()):
    time = np.arange(0.0, wake.edges()[-1] + 5e-9, 1e-9)
    dout = np.zeros_like(time)
    for index, bit in enumerate(bits):
        edge = wake.edges()[index]
        dout[(time > edge - wake.PERIOD / 2) & (time <= edge)] = bit * vdd
    out1 = np.full_like(time, 0.2)
    out2 = np.full_like(time, -0.1)
    for cycle, column, value in spikes:
        edge = wake.edges()[cycle - 1]
        spot = np.argmin(np.abs(time - (edge - wake.PERIOD / 3)))
        (out1 if column == 0 else out2)[spot] = value
    return time, dout, out1, out2


def test_cycles_sample_bits_and_signed_peaks():
    bits = steady(320)
    time, dout, out1, out2 = waveforms(bits, spikes=[(5, 0, 0.9), (6, 1, -0.5)])
    found, peaks = wake.cycles(time, dout, out1, out2, 1.8)
    assert list(found) == bits
    assert peaks[4, 0] == pytest.approx(0.9) and peaks[4, 1] == pytest.approx(0.1)
    assert peaks[5, 1] == pytest.approx(0.5) and peaks[5, 0] == pytest.approx(0.2)


def test_truncated_run_fails():
    time, dout, out1, out2 = waveforms(steady(320))
    keep = time < wake.edges()[200]
    with pytest.raises(wake.WakeError, match="before cycle"):
        wake.cycles(time[keep], dout[keep], out1[keep], out2[keep], 1.8)


def test_mid_level_dout_fails():
    time, dout, out1, out2 = waveforms(steady(320))
    dout[:] = 0.9
    with pytest.raises(wake.WakeError, match="no logic level"):
        wake.cycles(time, dout, out1, out2, 1.8)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main() == 1
    assert "wake:" in capsys.readouterr().err
