# ------------------------------------------------------------------------------
# test_tone.py   harmonic figures and DOUT sampling of the tone run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from telemetry import spectrum, tone

POINTS = 8192
BIN = 9


def record(hd2_dbc, hd3_dbc):
    n = np.arange(POINTS)
    phase = 2 * np.pi * BIN * n / POINTS
    return (0.5 * np.sin(phase)
            + 0.5 * 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 0.4)
            + 0.5 * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1))


@pytest.mark.parametrize("hd2, hd3", [(-80.0, -70.0), (-70.0, -80.0)])
def test_harmonics_are_read_at_their_own_bins(hd2, hd3):
    samples = record(hd2, hd3)
    assert spectrum.harmonic_dbc(samples, BIN, 2) == pytest.approx(hd2, abs=0.05)
    assert spectrum.harmonic_dbc(samples, BIN, 3) == pytest.approx(hd3, abs=0.05)


def test_harmonic_beyond_half_the_record_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(record(-80, -80), 1000, 5)


def test_harmonic_of_a_short_record_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(record(-80, -80)[:5000], BIN, 2)


def waveform(bits, vdd=1.8, delay=3e-9):
    """DOUT that changes a few ns after each falling clock edge, as the flip-flop does."""
    time = [0.0]
    level = [0.0]
    for k, bit in enumerate(bits):
        change = tone.FIRST_EDGE + (tone.SETTLE + k - 0.5) * tone.PERIOD + delay
        time += [change, change + 0.2e-9]
        level += [level[-1], vdd * bit]
    time.append(tone.FIRST_EDGE + (tone.SETTLE + len(bits) + 1) * tone.PERIOD)
    level.append(level[-1])
    return np.array(time), np.array(level)


def test_bits_are_taken_before_each_rising_edge():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, tone.POINTS)
    assert np.array_equal(tone.sample_bits(*waveform(bits), 1.8), bits)


def test_bits_taken_on_the_wrong_edge_would_differ():
    # a change just after the rising edge must not be seen until the next period
    bits = np.zeros(tone.POINTS, dtype=int)
    bits[::2] = 1
    time, level = waveform(bits, delay=0.5 * tone.PERIOD + 2e-9)
    sampled = tone.sample_bits(time, level, 1.8)
    assert np.array_equal(sampled[1:], bits[:-1])


def test_short_waveform_is_refused():
    time, level = waveform(np.ones(100, dtype=int))
    with pytest.raises(spectrum.SpectrumError):
        tone.sample_bits(time, level, 1.8)


def test_mid_level_is_refused():
    time, level = waveform(np.ones(tone.POINTS, dtype=int))
    level[len(level) // 2:] = 0.9
    with pytest.raises(spectrum.SpectrumError):
        tone.sample_bits(time, level, 1.8)


def test_garbled_waveform_is_refused():
    time, level = waveform(np.ones(tone.POINTS, dtype=int))
    with pytest.raises(spectrum.SpectrumError):
        tone.sample_bits(time[::-1], level, 1.8)
    with pytest.raises(spectrum.SpectrumError):
        tone.sample_bits(time[:-3], level, 1.8)
