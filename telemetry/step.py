# ------------------------------------------------------------------------------
# step.py   modulator_dc at its print step against 0.5 ns
# ------------------------------------------------------------------------------
"""python3 -m telemetry.step [--list-incomplete] RUN_FOLDER... OUT.rst "COMMAND"

Pairs each run of modulator_dc with the run of modulator_dc_fine at the same
corner or mismatch sample, in the folders that `signoff sim benches/long.toml`
leaves, and tabulates the first cycle at which their bitstreams differ, the
integrator peaks, the mean and the power. With --list-incomplete a pair whose
run did not end with a whole stream is listed as such, without figures.
STEP_MADE_AT, where set, names the commits of the runs in place of the current one.
"""

import os
import re
import sys
from dataclasses import dataclass

from .record import commit, table

COARSE = "modulator_dc"
FINE = "modulator_dc_fine"
FIGURES = ("mean", "power_uw", "peak1_v", "peak2_v")

_BIT = re.compile(r"^bit (\d+) ([01])\s*$", re.M)
_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


class StepError(ValueError):
    """A run is missing, incomplete or unpaired."""


@dataclass(frozen=True)
class Run:
    bits: tuple
    figures: dict


def read_run(path):
    """The bitstream (cycles 1 to 319 in order) and figures of one run.log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StepError(f"{path}: {error.strerror}") from None
    pairs = [(int(cycle), int(bit)) for cycle, bit in _BIT.findall(text)]
    if [cycle for cycle, _ in pairs] != list(range(1, 320)):
        raise StepError(f"{path}: the bitstream is not cycles 1 to 319")
    figures = {}
    for name, value in _FIGURE.findall(text):
        if name not in FIGURES:
            continue
        if name in figures:
            raise StepError(f"{path}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise StepError(f"{path}: {name} = {value!r} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StepError(f"{path}: no {', '.join(missing)}")
    return Run(tuple(bit for _, bit in pairs), figures)


def first_difference(coarse, fine):
    """First cycle (1-based) at which two streams differ, or None."""
    for cycle, (a, b) in enumerate(zip(coarse, fine), 1):
        if a != b:
            return cycle
    return None


# a run folder's name: corner, then the input where a row sets one, then the sample
_RUN = re.compile(r"^([a-z0-9_]+?)(?:_vin_([-+0-9.]+))?(?:_sample_(\d+))?$")
DECK_VIN = 0.4                    # .param vin of modulator_dc.sp, for runs that set none


def run_key(name):
    """Corner, input and sample of a run folder, the deck's own input where none is named."""
    match = _RUN.match(name)
    if not match:
        raise StepError(f"cannot read the run folder name {name!r}")
    corner, vin, sample = match.groups()
    return corner, float(vin) if vin is not None else DECK_VIN, int(sample or 0)


def runs(folder, bench):
    """{(corner, input, sample): run.log path} of one bench in a signoff sim folder."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise StepError(f"{folder}: no runs of {bench}")
    found = {}
    for name in sorted(os.listdir(base)):
        key = run_key(name)
        if key in found:
            raise StepError(f"{folder}: two runs of {bench} at {key}")
        found[key] = os.path.join(base, name, "run.log")
    return found


def label(key):
    corner, vin, sample = key
    return f"{corner} {vin:+g} V" + (f" sample {sample}" if sample else "")


@dataclass(frozen=True)
class Pair:
    name: str
    first: object
    differing: int
    coarse: dict
    fine: dict
    missing: str = ""             # why one side has no whole run, listed in the record


def compare(folders, listed_incomplete=False):
    pairs = []
    for folder in folders:
        coarse_runs = runs(folder, COARSE)
        fine_runs = runs(folder, FINE)
        if set(coarse_runs) != set(fine_runs):
            raise StepError(f"{folder}: unpaired runs {sorted(set(coarse_runs) ^ set(fine_runs))}")
        for key in sorted(coarse_runs):
            try:
                coarse = read_run(coarse_runs[key])
                fine = read_run(fine_runs[key])
            except StepError as error:
                if not listed_incomplete:
                    raise
                pairs.append(Pair(label(key), None, 0, {}, {}, str(error)))
                continue
            differing = sum(a != b for a, b in zip(coarse.bits, fine.bits))
            pairs.append(Pair(label(key), first_difference(coarse.bits, fine.bits), differing,
                              coarse.figures, fine.figures))
    if not any(not pair.missing for pair in pairs):
        raise StepError("no whole pair of runs to compare")
    return pairs


def report(pairs, command, made_at=None):
    lines = [
        ".. Generated by python3 -m telemetry.step from the runs below. Do not edit.",
        "",
        "Print step of modulator_dc",
        "==========================",
        "",
        f"Made by ``{command}`` at {made_at or 'commit ' + commit()}. Each row pairs the deck at",
        "its own print step (coarse) with the same deck at 0.5 ns (fine) at one",
        "corner or mismatch sample. Cycles count from the first clock edge, and",
        "the mean is taken over cycles 64 to 319.",
        "",
    ]
    rows = []
    for pair in pairs:
        if pair.missing:
            rows.append((pair.name, "not run to the end") + ("",) * 9)
            continue
        power = (pair.coarse["power_uw"] - pair.fine["power_uw"]) / pair.fine["power_uw"]
        rows.append((pair.name, pair.first or "none", pair.differing,
                     f"{pair.fine['mean']:.4f}", f"{pair.coarse['mean']:.4f}",
                     f"{pair.fine['power_uw']:.2f}", f"{power * 100:+.3f}",
                     f"{pair.fine['peak1_v']:.4f}", f"{pair.coarse['peak1_v'] - pair.fine['peak1_v']:+.4f}",
                     f"{pair.fine['peak2_v']:.4f}", f"{pair.coarse['peak2_v'] - pair.fine['peak2_v']:+.4f}"))
    missing = [pair for pair in pairs if pair.missing]
    if missing:
        lines_missing = ["", "Runs that did not end with a whole stream are listed without figures:", ""]
        lines_missing += [f"- {pair.name}: {pair.missing}" for pair in missing]
    else:
        lines_missing = []
    lines += table(("Run", "First differing cycle", "Differing cycles", "Mean, fine", "Mean, coarse",
                    "Power, fine (uW)", "Power change (%)", "Peak 1, fine (V)", "Peak 1 change (V)",
                    "Peak 2, fine (V)", "Peak 2 change (V)"), rows)
    return "\n".join(lines + lines_missing) + "\n"


def main(argv):
    listed = "--list-incomplete" in argv
    argv = [item for item in argv if item != "--list-incomplete"]
    made_at = os.environ.get("STEP_MADE_AT")
    if len(argv) < 4:
        print('usage: python3 -m telemetry.step [--list-incomplete] RUN_FOLDER... OUT.rst "COMMAND"',
              file=sys.stderr)
        return 2
    try:
        text = report(compare(argv[1:-2], listed), argv[-1], made_at)
    except StepError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    with open(argv[-2], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
