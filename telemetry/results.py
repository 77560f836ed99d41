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

import json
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


# ------------------------------------------------------------------------------
# Model tables
# ------------------------------------------------------------------------------

MODEL_MARKS = (".. model: begin", ".. model: end")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")

# printed name, label, format
PARAMETERS = (
    ("first_input_kohm", "Rin + source (kΩ)", "{:.1f}"),
    ("first_dac_kohm", "Rd1 (kΩ)", "{:.1f}"),
    ("first_capacitance_pf", "C1 (pF)", "{:.3f}"),
    ("first_summing_ff", "Summing node, first (fF)", "{:.0f}"),
    ("first_dac_delay_ps", "Rd1 line delay (ps)", "{:.0f}"),
    ("first_transconductance_us", "OTA1 gm (uS)", "{:.1f}"),
    ("first_tail_ua", "OTA1 first-stage current limit (uA)", "{:.1f}"),
    ("first_gbw_mhz", "OTA1 GBW (MHz)", "{:.1f}"),
    ("first_second_pole_mhz", "OTA1 second pole (MHz)", "{:.1f}"),
    ("first_dc_gain_db", "OTA1 DC gain (dB)", "{:.1f}"),
    ("first_half_gain_v", "OTA1 half-gain level (V)", "{:.2f}"),
    ("first_noise_1khz_nv", "OTA1 noise at 1 kHz (nV/sqrt(Hz))", "{:.1f}"),
    ("second_input_kohm", "R21 (kΩ)", "{:.1f}"),
    ("second_dac_kohm", "Rd2 (kΩ)", "{:.1f}"),
    ("second_zero_kohm", "Rz (kΩ)", "{:.1f}"),
    ("second_capacitance_pf", "C2 (pF)", "{:.3f}"),
    ("second_summing_ff", "Summing node, second (fF)", "{:.0f}"),
    ("second_dac_delay_ps", "Rd2 line delay (ps)", "{:.0f}"),
    ("second_transconductance_us", "OTA2 gm (uS)", "{:.1f}"),
    ("second_tail_ua", "OTA2 first-stage current limit (uA)", "{:.1f}"),
    ("second_gbw_mhz", "OTA2 GBW (MHz)", "{:.1f}"),
    ("second_zero_mhz", "OTA2 Miller zero (MHz)", "{:.1f}"),
    ("second_second_pole_mhz", "OTA2 second pole (MHz)", "{:.1f}"),
    ("second_dc_gain_db", "OTA2 DC gain (dB)", "{:.1f}"),
    ("second_half_gain_v", "OTA2 half-gain level (V)", "{:.2f}"),
    ("second_noise_1khz_nv", "OTA2 noise at 1 kHz (nV/sqrt(Hz))", "{:.1f}"),
    ("comparator_offset_mv", "Comparator offset, sample 1 (mV)", "{:.2f}"),
    ("comparator_delay_1mv_ns", "Clock to DAC edge at 1 mV (ns)", "{:.2f}"),
    ("dac1_zero_v", "DAC1 level (V)", "±{:.4f}"),
    ("dac2_zero_v", "DAC2 level (V)", "±{:.4f}"),
    ("transition_charge_ps", "Transition charge (ps)", "{:.2f}"),
    ("resistor_hd3_dbc", "HD3 of the resistors alone (dBc)", "{:.1f}"),
    ("linear_hd3_dbc", "HD3 with linear resistors (dBc)", "{:.1f}"),
)

_RECORD = re.compile(r"^# record (\w+): SNDR ([-0-9.]+) dB, SFDR ([-0-9.]+) dB, HD2 ([-0-9.]+) dBc, "
                     r"HD3 ([-0-9.]+) dBc, peaks ([-0-9.]+) and ([-0-9.]+) V")


def model_log(folder, corner):
    """Printed figures and records of one corner's modulator_model run."""
    path = os.path.join(folder, "spec", "modulator_model", corner, "command.log")
    with open(path) as handle:
        text = handle.read()
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            if match.group(1) in figures:
                raise RecordError(f"{path}: {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    records = {match.group(1): match.groups()[1:] for match in map(_RECORD.match, text.splitlines()) if match}
    missing = [name for name, _, _ in PARAMETERS if name not in figures]
    if missing or set(records) != {"1", "2", "3", "off"}:
        raise RecordError(f"{path}: incomplete (missing {', '.join(missing) or 'records'})")
    return figures, records


def model_tables(folder, commit):
    logs = {corner: model_log(folder, corner) for corner in CORNERS}

    def simple(header, rows):
        widths = [max(len(str(line[k])) for line in [header] + rows) for k in range(len(header))]
        rule = "  ".join("=" * width for width in widths)
        text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
        text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
        return text + [rule]

    lines = [f"The parameters that ``modulator_model`` measured in the sign-off run at commit {commit} are "
             "listed below, one column a corner, as it prints them. Rin carries the bench source's 1 kΩ. "
             "Noise densities are referred to the OTA's input (e).", ""]
    lines += simple(["Parameter", *CORNERS],
                    [[label] + [form.format(logs[corner][0][name]) for corner in CORNERS]
                     for name, label, form in PARAMETERS])
    lines += ["", "The records of the same run are listed below. The SNDR and SFDR rows take the worst "
              "seeded record, and the peaks are the largest of all four records.", ""]
    rows = []
    for corner in CORNERS:
        figures, records = logs[corner]
        seeded = [records[seed] for seed in ("1", "2", "3")]
        peaks = [max(float(record[4]) for record in records.values()),
                 max(float(record[5]) for record in records.values())]
        rows.append([corner, f"{min(float(r[0]) for r in seeded):.2f}", f"{min(float(r[1]) for r in seeded):.2f}",
                     f"{float(records['off'][0]):.2f}", f"{peaks[0]:.3f}", f"{peaks[1]:.3f}",
                     f"{figures['swing_margin_pct']:.1f}"])
    lines += simple(["Corner", "SNDR (dB)", "SFDR (dB)", "SQNR (dB)", "Peak 1 (V)", "Peak 2 (V)",
                     "Swing margin (%)"], rows)
    return lines


AREA_MARKS = (".. areas: begin", ".. areas: end")


def areas(folders, commit):
    """Each drawn leaf's area, from the report.json of its own configuration."""
    found = {}
    for folder in folders:
        with open(os.path.join(folder, "report.json")) as handle:
            figures = json.load(handle).get("figures", {})
        cell = os.path.basename(os.path.normpath(folder))
        if f"{cell}.area_um2" in figures:
            found[cell] = figures[f"{cell}.area_um2"]
    if not found:
        raise RecordError("no drawn leaf's area in the reports")
    lines = [f"The area of each drawn leaf, as its own sign-off at commit {commit} reports it, is listed "
             "below.", ""]
    width = max(len(cell) for cell in found)
    rule = "=" * max(width, 4) + "  " + "=" * 11
    lines += [rule, "Leaf".ljust(max(width, 4)) + "  Area (µm²)", rule]
    lines += [cell.ljust(max(width, 4)) + f"  {found[cell]:,.0f}" for cell in sorted(found)]
    return lines + [rule]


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
    with open(readme) as handle:
        text = handle.read()
    with open(readme, "w") as handle:
        handle.write(replace_between(text, README_MARKS, markdown(all_rows, commit), readme))

    with open(datasheet) as handle:
        text = handle.read()
    text = replace_between(text, DATASHEET_MARKS, restructured(all_rows, commit), datasheet)
    modulators = [folder for folder in folders if os.path.basename(os.path.normpath(folder)) == "modulator"]
    if len(modulators) != 1:
        raise RecordError("the run folders must hold the modulator's once, for the model tables")
    text = replace_between(text, MODEL_MARKS, model_tables(modulators[0], commit), datasheet)
    text = replace_between(text, AREA_MARKS, areas(folders, commit), datasheet)
    with open(datasheet, "w") as handle:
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
