# ------------------------------------------------------------------------------
# test_spectrum.py   SNDR, SFDR and bitstream checks
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from telemetry import spectrum

CLOCK = 5.12e6
BAND = 20e3
POINTS = 65536
TONE_BIN = 64


def sine(amplitude, cycles, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * cycles * n / POINTS + phase)


def test_tone_bin_is_5_khz():
    assert spectrum.tone_cycles(POINTS) == TONE_BIN


@pytest.mark.parametrize("snr_db", [60.0, 75.0])
def test_known_snr(snr_db):
    amplitude = 0.5
    in_band_noise = amplitude**2 / 2 / 10 ** (snr_db / 10)
    sigma = np.sqrt(in_band_noise * CLOCK / 2 / BAND)
    noise = np.random.default_rng(7).normal(0.0, sigma, POINTS)
    result = spectrum.analyse(sine(amplitude, TONE_BIN) + noise, TONE_BIN, CLOCK, BAND)

    # DC and the tone's lobe (14 of 256 bins) hold no noise
    expected = snr_db - 10 * np.log10((256 - 14) / 256)
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


def test_harmonic_sets_sfdr_and_sndr():
    record = sine(0.5, TONE_BIN) + sine(0.5e-4, 3 * TONE_BIN, 1.1)
    record += np.random.default_rng(3).normal(0.0, 1e-7, POINTS)
    result = spectrum.analyse(record, TONE_BIN, CLOCK, BAND)
    assert result.spur_bin == 3 * TONE_BIN
    assert result.sfdr_db == pytest.approx(80.0, abs=0.3)
    assert result.sndr_db == pytest.approx(80.0, abs=0.3)


def test_swapped_tone_and_harmonic_bins_fail():
    record = sine(0.5, TONE_BIN) + sine(0.5e-3, 3 * TONE_BIN)
    with pytest.raises(spectrum.SpectrumError, match="more power than the tone"):
        spectrum.analyse(record, 3 * TONE_BIN, CLOCK, BAND)


@pytest.mark.parametrize("tone_bin", [253, 300, 4])
def test_tone_lobe_outside_the_band_fails(tone_bin):
    # the band ends at bin 256 and the lobe spans 4 bins either side
    record = sine(0.5, tone_bin) + np.random.default_rng(2).normal(0.0, 1e-6, POINTS)
    with pytest.raises(spectrum.SpectrumError, match="not inside the band"):
        spectrum.analyse(record, tone_bin, CLOCK, BAND)


def test_tone_lobe_at_the_band_edge_is_taken():
    record = sine(0.5, 252) + np.random.default_rng(2).normal(0.0, 1e-6, POINTS)
    assert spectrum.analyse(record, 252, CLOCK, BAND).sndr_db > 100


@pytest.mark.parametrize("levels", [(1e-4, 1e-5), (1e-5, 1e-4)])
def test_largest_spur_in_both_orders(levels):
    record = sine(0.5, TONE_BIN) + sine(0.5 * levels[0], 2 * TONE_BIN) + sine(0.5 * levels[1], 3 * TONE_BIN)
    record += np.random.default_rng(5).normal(0.0, 1e-8, POINTS)
    result = spectrum.analyse(record, TONE_BIN, CLOCK, BAND)
    assert result.spur_bin == (2 if levels[0] > levels[1] else 3) * TONE_BIN
    assert result.sfdr_db == pytest.approx(80.0, abs=0.3)


def test_bitstream_mapping_and_ideal_modulator():
    # first-order modulator of a -6 dBFS tone: SNDR is known to be far below a second-order loop
    values = sine(0.5, TONE_BIN)
    state, bits = 0.0, np.empty(POINTS, dtype=np.int8)
    for n, value in enumerate(values):
        bit = 1 if state >= 0 else 0
        state += value - (2 * bit - 1)
        bits[n] = bit
    samples = spectrum.bitstream(bits, POINTS)
    assert set(np.unique(samples)) == {-1.0, 1.0}
    result = spectrum.analyse(samples, TONE_BIN, CLOCK, BAND)
    assert 40 < result.sndr_db < 65


def test_truncated_bitstream_fails():
    with pytest.raises(spectrum.SpectrumError, match="expected 65536"):
        spectrum.bitstream(np.ones(POINTS - 10, dtype=np.int8), POINTS)


@pytest.mark.parametrize("bad", [2, -1, 0.5])
def test_garbled_bitstream_fails(bad):
    bits = np.zeros(POINTS)
    bits[100] = bad
    with pytest.raises(spectrum.SpectrumError, match="sample 100|other than 0 and 1"):
        spectrum.bitstream(bits, POINTS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\nx\n")
    with pytest.raises(spectrum.SpectrumError, match="is not a bit"):
        spectrum.read_bitstream(path, 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spectrum.read_bitstream(tmp_path / "none.txt", 4)


def test_record_not_power_of_two_fails():
    with pytest.raises(spectrum.SpectrumError, match="power of two"):
        spectrum.analyse(np.ones(1000), 4, CLOCK, BAND)
