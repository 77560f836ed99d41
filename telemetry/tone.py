# ------------------------------------------------------------------------------
# tone.py   SNDR, SFDR and harmonics of a transistor tone run
# ------------------------------------------------------------------------------
"""Post script of the modulator_tone bench: python3 -m telemetry.tone

Reads DOUT as written by the deck (time and voltage), takes one bit a period
a nanosecond before each rising clock edge, and prints the in-band figures.
"""

import os
import sys

import numpy as np

from . import spectrum

CLOCK_HZ = 5.12e6
BAND_HZ = 20e3
PERIOD = 1 / CLOCK_HZ
FIRST_EDGE = 400e-9
SETTLE = 256
POINTS = 8192
TONE_BIN = 9
LEAD = 1e-9


def sample_bits(time, level, vdd, first_edge=FIRST_EDGE, settle=SETTLE, points=POINTS):
    """One bit a period from a DOUT waveform, checked against its time span."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.ndim != 1 or time.shape != level.shape or len(time) < 2:
        raise spectrum.SpectrumError("DOUT waveform is empty or garbled")
    if np.any(np.diff(time) < 0):
        raise spectrum.SpectrumError("DOUT waveform time runs backwards")
    instants = first_edge + (settle + np.arange(points)) * PERIOD - LEAD
    if instants[-1] > time[-1]:
        raise spectrum.SpectrumError(f"DOUT waveform ends at {time[-1]:.4e} s, before the last sample")
    values = np.interp(instants, time, level)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        bad = int(np.flatnonzero((values > 0.2 * vdd) & (values < 0.8 * vdd))[0])
        raise spectrum.SpectrumError(f"DOUT at {values[bad]:.3f} V at sample {bad} is no logic level")
    return (values > vdd / 2).astype(np.int8)


def figures(bits):
    samples = spectrum.bitstream(bits, POINTS)
    result = spectrum.analyse(samples, TONE_BIN, CLOCK_HZ, BAND_HZ)
    return {
        "sndr_db": result.sndr_db,
        "sfdr_db": result.sfdr_db,
        "hd2_dbc": spectrum.harmonic_dbc(samples, TONE_BIN, 2),
        "hd3_dbc": spectrum.harmonic_dbc(samples, TONE_BIN, 3),
        "spur_bin": result.spur_bin,
        "mean": float(np.mean(bits)),
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = np.loadtxt(os.path.join(folder, "dout.txt"), ndmin=2)
        if data.shape[1] != 2:
            raise spectrum.SpectrumError(f"dout.txt has {data.shape[1]} columns, expected 2")
        bits = sample_bits(data[:, 0], data[:, 1], vdd)
        np.savetxt(os.path.join(folder, "bits.txt"), bits, fmt="%d")
        values = figures(bits)
    except (KeyError, OSError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
