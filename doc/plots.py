# ------------------------------------------------------------------------------
# plots.py   datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""python3 doc/plots.py RUN_FOLDER DOC_FOLDER

RUN_FOLDER is the build/signoff/modulator folder of `signoff run
signoff/modulator.toml`; its typical-corner runs of modulator_model and
stability_first give the curves.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                  # noqa: E402
import numpy as np                                               # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir))
from telemetry import amplifier, margin, model, spectrum, stability   # noqa: E402

SIZE = (6.4, 3.6)
DPI = 110


def need(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plots: no {path}")
    return path


def finish(figure, axes, label, title, output):
    """Band edge, labels and grid of a curve against frequency, then the file."""
    axes.axvline(model.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(label)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# ------------------------------------------------------------------------------
# Model spectrum
# ------------------------------------------------------------------------------

def model_spectrum(run, output):
    bits = np.load(need(os.path.join(run, "spec", "modulator_model", "tt", "model_bits.npz")))["record_1"]
    samples = 2.0 * bits - 1.0
    points = len(samples)
    taper = spectrum.window(points)
    power = np.abs(np.fft.rfft(samples * taper)) ** 2 / (np.sum(taper) / 2) ** 2
    frequency = np.fft.rfftfreq(points, 1 / model.CLOCK_HZ)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.set_xlim(100, model.CLOCK_HZ / 2)
    axes.set_ylim(-160, 0)
    finish(figure, axes, "Power (dBFS)", "Model bitstream, -6 dBFS at 5 kHz, tt, seed 1, 65,536 periods", output)


# ------------------------------------------------------------------------------
# OTA1 loop gain
# ------------------------------------------------------------------------------

def loop_gain(run, output):
    prefix = os.path.join(run, "spec", "stability_first", "tt", "centre")
    frequency, voltage_run = stability.read_run(need(f"{prefix}_dm_v.txt"))
    _, current_run = stability.read_run(need(f"{prefix}_dm_i.txt"))

    def differential(values):
        return (values[0] - values[2]) / 2, (values[1] - values[3]) / 2

    gain = margin.tian(*differential(voltage_run), *differential(current_run))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("Loop gain (dB)")
    upper.set_title("OTA1 differential loop gain in integrator_first, extracted, tt")
    lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# ------------------------------------------------------------------------------
# First integrator noise
# ------------------------------------------------------------------------------

def noise_density(run, output):
    prefix = os.path.join(run, "spec", "modulator_model", "tt", "amplifier_first")
    frequency = amplifier.grid(amplifier.NOISE_START_HZ, amplifier.NOISE_STOP_HZ, amplifier.NOISE_PER_DECADE)
    _, (total, _) = amplifier.read_table(need(f"{prefix}_noise.txt"), 2, scale=frequency)
    band = (frequency >= 10) & (frequency <= 1e6)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency[band], 1e9 * total[band])
    finish(figure, axes, "Input noise (nV/sqrt(Hz))",
           "integrator_first input-referred noise, extracted, tt, 27 C (.noise)", output)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    run, folder = argv[1], argv[2]
    model_spectrum(run, os.path.join(folder, "model_spectrum_tt.png"))
    loop_gain(run, os.path.join(folder, "ota1_loop_gain_tt.png"))
    noise_density(run, os.path.join(folder, "noise_first_tt.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
