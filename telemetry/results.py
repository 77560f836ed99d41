# ------------------------------------------------------------------------------
# results.py   results tables of the README and datasheet
# ------------------------------------------------------------------------------
"""python3 -m telemetry.results COMMIT RUN_FOLDER...

Writes the results tables of README.md and doc/datasheet.rst, between their
"results: begin" and "results: end" markers, from the spec/table.md and
spec/values.csv that `signoff run` leaves in each RUN_FOLDER (for example
build/signoff/modulator of a clean-clone CI run). COMMIT names that run. Each
folder's rows are named through signoff/FOLDER.toml and the files it includes.
"""

import os
import re
import sys
import tomllib
from dataclasses import dataclass

from .record import RecordError, read_summary, read_values

README = "README.md"
DATASHEET = os.path.join("doc", "datasheet.rst")
README_MARKS = ("<!-- results: begin -->", "<!-- results: end -->")
DATASHEET_MARKS = (".. results: begin", ".. results: end")

_SAMPLE = re.compile(r"\bsample \d+$")


@dataclass(frozen=True)
class Row:
    configuration: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    typical: str
    greatest: str
    netlist: str
    status: str


def _figure(value):
    return f"{value:.4g}"


def row_names(configuration):
    """{about: name} of every [[spec]] row of a configuration and the files it includes."""
    names = {}
    pending = [configuration]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        for spec in data.get("spec", []):
            about = spec.get("about", spec["name"])
            if about in names:
                raise RecordError(f"{path}: two rows read {about!r}")
            names[about] = spec["name"]
    return names


def rows(folder, configuration=None):
    """Each row of one run, with its least, typical and greatest figure."""
    configuration = configuration or os.path.join("signoff", os.path.basename(os.path.normpath(folder)) + ".toml")
    summary = read_summary(os.path.join(folder, "spec", "table.md"))
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    names = row_names(configuration)

    result = []
    configuration = os.path.basename(os.path.normpath(folder))
    for about, limit, worst, unit, where, status in summary:
        if about not in names:
            raise RecordError(f"{folder}: no row of the configuration reads {about!r}")
        name = names[about]
        own = [value for value in values if value.row == name]
        numbers = [value.value for value in own]
        if not numbers:
            result.append(Row(configuration, about, limit, worst, unit, where, ".", ".", ".", "", status))
            continue
        try:
            shown = float(worst)
        except ValueError:
            raise RecordError(f"{folder}: worst {worst!r} of {about!r} is not a number") from None
        if not any(abs(number - shown) <= 1e-3 * max(abs(number), 1e-12) + 1e-9 for number in numbers):
            raise RecordError(f"{folder}: {about!r} in table.md does not pair with row {name} of values.csv")
        corners = [value for value in own if not _SAMPLE.search(value.where)]
        typical = [value.value for value in corners if value.where.split()[0] == "tt"]
        single = len(numbers) == 1
        kinds = sorted({value.netlist for value in own})
        result.append(Row(configuration, about, limit, worst, unit, where,
                          "." if single else _figure(min(numbers)),
                          _figure(typical[0]) if typical else ".",
                          "." if single else _figure(max(numbers)),
                          ", ".join(kinds), status))
    return result


def markdown(all_rows, commit):
    lines = [f"The figures below were made by `signoff run` on each configuration at commit {commit}, "
             "and written into this table by `python3 -m telemetry.results`.", "",
             "| Configuration | Row | Limit | Worst | Unit | Where | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in all_rows:
        lines.append(f"| {row.configuration} | {row.about} | {row.limit} | {row.worst} | {row.unit} | "
                     f"{row.where} | {row.netlist} | {row.status} |")
    return lines


def restructured(all_rows, commit):
    header = ("Configuration", "Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Netlist")
    cells = [header] + [(row.configuration, row.about, row.limit, row.least, row.typical, row.greatest,
                         row.unit, row.netlist) for row in all_rows]
    widths = [max(len(line[k]) for line in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(values):
        return "  ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip()

    lines = [f"The figures below were made by ``signoff run`` on each configuration at commit {commit}, "
             "and written into this table by ``python3 -m telemetry.results``. A dot marks a row with one "
             "figure.", "", rule, line(header), rule]
    lines += [line(values) for values in cells[1:]]
    lines.append(rule)
    return lines


def replace_between(text, marks, lines, path):
    begin, end = marks
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"{path}: expected one {begin!r} before one {end!r}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def write(commit, folders, readme=README, datasheet=DATASHEET, configurations=None):
    configurations = configurations or [None] * len(folders)
    all_rows = [row for folder, configuration in zip(folders, configurations)
                for row in rows(folder, configuration)]
    for path, marks, lines in ((readme, README_MARKS, markdown(all_rows, commit)),
                               (datasheet, DATASHEET_MARKS, restructured(all_rows, commit))):
        with open(path) as handle:
            text = handle.read()
        text = replace_between(text, marks, lines, path)
        with open(path, "w") as handle:
            handle.write(text)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m telemetry.results COMMIT RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        write(argv[1], argv[2:])
    except (OSError, RecordError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
