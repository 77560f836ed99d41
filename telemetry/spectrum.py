# ------------------------------------------------------------------------------
# spectrum.py   FFT, SNDR and SFDR of a bitstream
# ------------------------------------------------------------------------------
"""In-band figures of a coherently sampled record.

A 4-term Blackman-Harris window is used, so a coherent tone occupies its bin
and four bins either side. DC and its four neighbours are never counted.
"""

from dataclasses import dataclass

import numpy as np

LOBE = 4                          # window main lobe, bins either side
TONE_HZ = 5e3


class SpectrumError(ValueError):
    """The record cannot be analysed as given."""


def window(points):
    n = np.arange(points)
    phase = 2 * np.pi * n / points
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def tone_cycles(points, clock_hz=5.12e6, tone_hz=TONE_HZ):
    return int(round(tone_hz * points / clock_hz))


def bitstream(values, points):
    """Checked copy of a 0/1 bitstream as +-1 samples."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise SpectrumError(f"bitstream must be one-dimensional, got shape {array.shape}")
    if len(array) != points:
        raise SpectrumError(f"bitstream holds {len(array)} samples, expected {points}")
    if array.dtype.kind not in "biu":
        if not np.all(np.isfinite(array.astype(float))):
            raise SpectrumError("bitstream holds non-finite values")
        if not np.all(np.equal(np.mod(array, 1), 0)):
            raise SpectrumError("bitstream holds values other than 0 and 1")
    bad = np.flatnonzero((array != 0) & (array != 1))
    if len(bad):
        raise SpectrumError(f"bitstream value {array[bad[0]]!r} at sample {bad[0]} is not 0 or 1")
    return 2.0 * array.astype(float) - 1.0


def read_bitstream(path, points):
    """Bits from a text file, one 0 or 1 per line, exactly points of them."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text not in ("0", "1"):
                raise SpectrumError(f"{path}:{number}: {text!r} is not a bit")
            values.append(int(text))
    return bitstream(np.array(values, dtype=np.int8), points)


@dataclass(frozen=True)
class Result:
    signal_power: float
    noise_power: float            # noise and distortion in band
    spur_power: float             # largest in-band component but the tone
    spur_bin: int

    @property
    def sndr_db(self):
        return 10 * np.log10(self.signal_power / self.noise_power)

    @property
    def sfdr_db(self):
        return 10 * np.log10(self.signal_power / self.spur_power)


def analyse(samples, tone_bin, clock_hz, band_hz):
    """SNDR and SFDR of a real record whose tone sits exactly on tone_bin."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if samples.ndim != 1 or points < 64 or points & (points - 1):
        raise SpectrumError(f"record length {points} is not a power of two of at least 64")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds non-finite values")
    band_bin = int(np.floor(band_hz * points / clock_hz))
    if not (LOBE < tone_bin - LOBE and tone_bin + LOBE <= band_bin):
        raise SpectrumError(f"tone bin {tone_bin} is not inside the band (bins {2 * LOBE + 1} to {band_bin - LOBE})")

    taper = window(points)
    power = np.abs(np.fft.rfft(samples * taper)) ** 2
    enbw = points * np.sum(taper**2) / np.sum(taper) ** 2

    tone = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    signal = power[tone].sum()
    others = power[:band_bin + 1].copy()
    others[:LOBE + 1] = 0.0
    others[tone] = 0.0
    noise = others.sum()
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin] * enbw
    if spur >= signal:
        raise SpectrumError(f"bin {spur_bin} holds more power than the tone bin {tone_bin}")
    if noise <= 0:
        raise SpectrumError("no noise in band: the record is not a measurement")
    return Result(signal, noise, spur, spur_bin)


def harmonic_dbc(samples, tone_bin, order):
    """Power of one harmonic of a coherent tone against the tone, in dBc."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if samples.ndim != 1 or points < 64 or points & (points - 1):
        raise SpectrumError(f"record length {points} is not a power of two of at least 64")
    if order < 2 or tone_bin <= LOBE:
        raise SpectrumError(f"harmonic {order} of bin {tone_bin} cannot be measured")
    harmonic_bin = order * tone_bin
    if harmonic_bin + LOBE > points // 2:
        raise SpectrumError(f"harmonic {order} of bin {tone_bin} lies beyond half the record")
    power = np.abs(np.fft.rfft(samples * window(points))) ** 2
    tone = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    harmonic = power[harmonic_bin - LOBE:harmonic_bin + LOBE + 1].sum()
    return 10 * np.log10(harmonic / tone)
