# ------------------------------------------------------------------------------
# wake.py   wake-up of the modulator after EN rises
# ------------------------------------------------------------------------------
"""Post script of the modulator_wake bench: python3 -m telemetry.wake

Cycle k is the k-th rising clock edge after EN rises. Its bit is DOUT a
nanosecond before that edge, and its peaks are the largest magnitudes of both
integrator outputs since the edge before. The wake-up is the first cycle from
which every cycle keeps both peaks within the design's -6 dBFS peak and every
later window of 64 cycles has a mean within 0.02 of the input's.
"""

import os
import sys

import numpy as np

from . import loop

PERIOD = 195.3125e-9
FIRST_EDGE = 400e-9
EDGES_BEFORE = 104                # clock edges while EN is low
CYCLES = 320
LEAD = 1e-9
WINDOW = 64
TOLERANCE = 0.02
VIN = 0.4


class WakeError(ValueError):
    """The waveforms do not hold a whole wake-up."""


def edges(cycles=CYCLES):
    return FIRST_EDGE + (EDGES_BEFORE + np.arange(1, cycles + 1)) * PERIOD


def cycles(time, dout, out1, out2, vdd):
    """Bits and both peaks of every cycle after EN rises."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or any(len(column) != len(time) for column in (dout, out1, out2)):
        raise WakeError("waveforms are empty or of unequal length")
    if np.any(np.diff(time) < 0):
        raise WakeError("time runs backwards")
    instants = edges()
    if instants[-1] > time[-1]:
        raise WakeError(f"the run ends at {time[-1]:.4e} s, before cycle {CYCLES}")
    levels = np.interp(instants - LEAD, time, dout)
    middle = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(middle):
        bad = int(np.flatnonzero(middle)[0])
        raise WakeError(f"DOUT at {levels[bad]:.3f} V in cycle {bad + 1} is no logic level")
    bits = (levels > vdd / 2).astype(int)

    starts = np.concatenate(([instants[0] - PERIOD], instants[:-1]))
    peaks = np.zeros((CYCLES, 2))
    for index, (start, stop) in enumerate(zip(starts, instants)):
        inside = (time > start) & (time <= stop)
        if not np.any(inside):
            raise WakeError(f"no time point in cycle {index + 1}")
        peaks[index] = (np.max(np.abs(out1[inside])), np.max(np.abs(out2[inside])))
    return bits, peaks


def wake_cycle(bits, peaks, limit=loop.SWING_LIMIT, target=0.5 + VIN / (2 * loop.FULL_SCALE),
               window=WINDOW, tolerance=TOLERANCE):
    """First cycle (1-based) from which the peaks and every later window hold."""
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < window:
        raise WakeError(f"{count} cycles, fewer than one window of {window}")
    within = np.all(np.asarray(peaks) <= limit, axis=1)
    means = np.convolve(bits, np.ones(window) / window, mode="valid")
    settled = np.abs(means - target) <= tolerance

    # from the end backwards: can every cycle and every window from k on hold
    good = True
    first = None
    for k in range(count - 1, -1, -1):
        good = good and bool(within[k]) and (k >= len(settled) or bool(settled[k]))
        if good and k < len(settled):
            first = k + 1
    if first is None:
        raise WakeError(f"no wake-up within {count} cycles")
    return first


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = np.loadtxt(os.path.join(folder, "wake.txt"), ndmin=2)
        if data.shape[1] != 4:
            raise WakeError(f"wake.txt has {data.shape[1]} columns, expected 4")
        bits, peaks = cycles(data[:, 0], data[:, 1], data[:, 2], data[:, 3], vdd)
        first = wake_cycle(bits, peaks)
    except (KeyError, OSError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"wake_cycles = {first}")
    print(f"wake_peak1_v = {peaks[first - 1:, 0].max():.4f}")
    print(f"wake_peak2_v = {peaks[first - 1:, 1].max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
