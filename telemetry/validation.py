# ------------------------------------------------------------------------------
# validation.py   model beside the transistor tone runs
# ------------------------------------------------------------------------------
"""python3 -m telemetry.validation TONE_FOLDER MODEL_FOLDER OUT.rst [TONE_COMMIT]

TONE_FOLDER holds one `signoff sim` run of modulator_tone per corner
(TONE_FOLDER/CORNER), MODEL_FOLDER one run of model_tone over the same
corners. The record is written whatever the difference. TONE_COMMIT names
the commit of the transistor runs where it is not the current one.
"""

import glob
import os
import re
import subprocess
import sys

CORNERS = ("tt", "ss_cold")
FIGURES = ("sndr_db", "sfdr_db", "hd2_dbc", "hd3_dbc")


class ValidationError(ValueError):
    pass


def read_figures(path):
    """The one value printed under each name of FIGURES."""
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValidationError(f"{path}: {len(found)} values of {name}, expected one")
        values[name] = float(found[0])
    return values


def only(pattern):
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise ValidationError(f"{len(found)} files match {pattern}, expected one")
    return found[0]


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise ValidationError("no git commit to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def table(rows):
    widths = [7, 10, 6, 6, 7, 7]
    rule = "  ".join("=" * width for width in widths)
    head = ["Corner", "Source", "SNDR", "SFDR", "HD2", "HD3"]
    units = ["", "", "(dB)", "(dB)", "(dBc)", "(dBc)"]
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(head, widths)),
             "  ".join(f"{text:<{width}}" for text, width in zip(units, widths)), rule]
    for corner, source, values in rows:
        cells = [corner, source] + [f"{values[name]:.1f}" for name in FIGURES]
        lines.append("  ".join(f"{text:<{width}}" for text, width in zip(cells, widths)))
    lines.append(rule)
    return "\n".join(lines)


def write(tone_folder, model_folder, output, tone_commit=None):
    rows = []
    for corner in CORNERS:
        transistor = read_figures(only(os.path.join(tone_folder, corner, "spec", "modulator_tone", corner, "post.log")))
        behaviour = read_figures(only(os.path.join(model_folder, "spec", "model_tone", corner, "command.log")))
        rows += [(corner, "transistor", transistor), (corner, "model", behaviour)]
    name = os.path.basename(output)
    made = f"commit {commit()}"
    if tone_commit:
        made = f"commit {commit()}, with the transistor runs made at commit {tone_commit}"
    text = f""".. {'-' * 76}
.. {name}   model against the transistor tone runs
.. {'-' * 76}

Model validation
================

1. Runs
-------

``make model-validation`` runs the whole transistor modulator with a -6 dBFS
tone (0.4 V peak differential) on bin 9 of 8,192 periods after 256 periods of
settling (``make tone``), and the behavioural model over the same periods with
its noise off and its parameters measured at the same corner
(``model_tone`` in ``benches/long.toml``). Both bitstreams are analysed by the
same FFT code. The transistor transient has no device noise either.

2. Results
----------

The table below was written by ``python3 -m telemetry.validation`` from the
model runs at {made}.

{table(rows)}
"""
    with open(output, "w") as handle:
        handle.write(text)


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        write(*argv[1:])
    except (ValidationError, OSError) as error:
        print(f"validation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
