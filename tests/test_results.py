# ------------------------------------------------------------------------------
# test_results.py   results tables of the README and datasheet
# ------------------------------------------------------------------------------

import os

import pytest

from telemetry import record, results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise at 125 C | at most 55 | 30.1 | uVrms | ss_hot | 24.0 | 30.1 | met after extraction |
| Power | at most 1700 | 414 | uW | tt | 414 | 414 | met on the schematic |
"""
VALUES = """row,where,value,unit,netlist
noise,ss_hot,30.1,uVrms,extracted
noise,tt,27.25,uVrms,extracted
noise,ff_cold,24.0,uVrms,extracted
power,tt vin=0.4,414.0,uW,schematic
"""


LIMITS = """kind = "analog"
[[spec]]
name   = "noise"
about  = "Noise at 125 C"
figure = "bench.noise"
max    = 55
"""
CONFIGURATION = """include = "LIMITS"
[[spec]]
name   = "power"
about  = "Power"
figure = "bench.power"
max    = 1700
"""


def run_folder(tmp_path, table=TABLE, values=VALUES, name="modulator"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    limits = tmp_path / f"{name}.limits.toml"
    limits.write_text(LIMITS)
    (tmp_path / f"{name}.toml").write_text(CONFIGURATION.replace("LIMITS", str(limits)))
    return str(folder)


def configuration(folder):
    return folder + ".toml"


def test_rows_least_typical_greatest(tmp_path):
    folder = run_folder(tmp_path)
    noise, power = results.rows(folder, configuration(folder))
    assert (noise.least, noise.typical, noise.greatest) == ("24", "27.25", "30.1")
    assert (power.least, power.typical, power.greatest) == (".", "414", ".")
    assert noise.configuration == "modulator" and noise.netlist == "extracted"


def test_values_in_either_order(tmp_path):
    lines = VALUES.splitlines()
    swapped = "\n".join([lines[0], lines[3], lines[2], lines[1], lines[4]]) + "\n"
    folder = run_folder(tmp_path, values=swapped)
    noise, _ = results.rows(folder, configuration(folder))
    assert (noise.least, noise.greatest) == ("24", "30.1")


def test_unpaired_rows_fail(tmp_path):
    folder = run_folder(tmp_path, values=VALUES.replace("30.1", "31.5"))
    with pytest.raises(record.RecordError, match="does not pair"):
        results.rows(folder, configuration(folder))
    folder = run_folder(tmp_path / "other", table=TABLE.replace("| Power |", "| Supply power |"))
    with pytest.raises(record.RecordError, match="no row of the configuration"):
        results.rows(folder, configuration(folder))


def test_row_without_figures_is_listed(tmp_path):
    folder = run_folder(tmp_path, values="\n".join(VALUES.splitlines()[:4]) + "\n")
    _, power = results.rows(folder, configuration(folder))
    assert (power.least, power.typical, power.greatest, power.netlist) == (".", ".", ".", "")


def model_logs(folder, corners=results.CORNERS, worst_seed="2"):
    for index, corner in enumerate(corners):
        path = os.path.join(folder, "spec", "modulator_model", corner)
        os.makedirs(path)
        lines = [f"{name} = {10.0 + index}" for name, _, _ in results.PARAMETERS]
        lines.append(f"swing_margin_pct = {60.0 + index}")
        for seed in ("1", "2", "3", "off"):
            sndr = 75.0 + index if seed == worst_seed else 80.0
            lines.append(f"# record {seed}: SNDR {sndr} dB, SFDR 85.0 dB, HD2 -95.0 dBc, HD3 -85.0 dBc, "
                         f"peaks {0.4 + (0.1 if seed == 'off' else 0)} and 0.3 V, late edges 0")
        with open(os.path.join(path, "command.log"), "w") as handle:
            handle.write("\n".join(lines) + "\n")


@pytest.mark.parametrize("worst_seed", ["1", "3"])
def test_model_tables(tmp_path, worst_seed):
    folder = str(tmp_path / "modulator")
    model_logs(folder, worst_seed=worst_seed)
    lines = results.model_tables(folder, "abc1234")
    text = "\n".join(lines)
    assert "at commit abc1234" in text
    row = next(line for line in lines if line.startswith("ss_cold"))
    assert row.split()[1] == "76.00" and row.split()[4] == "0.500" and row.split()[-1] == "61.0"


def test_model_tables_refuse_a_missing_corner(tmp_path):
    folder = str(tmp_path / "modulator")
    model_logs(folder, corners=results.CORNERS[:4])
    with pytest.raises(OSError):
        results.model_tables(folder, "abc1234")


def test_tables_written_between_marks(tmp_path):
    folder = run_folder(tmp_path)
    model_logs(folder)
    readme = tmp_path / "README.md"
    datasheet = tmp_path / "datasheet.rst"
    readme.write_text("# Title\n\n<!-- results: begin -->\nold\n<!-- results: end -->\n\nafter\n")
    datasheet.write_text("Title\n\n.. results: begin\n\nold\n\n.. results: end\n\n"
                         ".. model: begin\n.. model: end\n\n.. areas: begin\n.. areas: end\n\nafter\n")
    leaf = run_folder(tmp_path, name="bias")
    with open(os.path.join(leaf, "report.json"), "w") as handle:
        handle.write('{"figures": {"bias.area_um2": 1308.6, "other.wiring_fF": 2}}')
    (tmp_path / "modulator" / "report.json").write_text('{"figures": {}}')
    lines = results.areas([leaf, folder], "abc1234")
    assert any(line.startswith("bias") and line.endswith("1,309") for line in lines)
    results.write("abc1234", [folder, leaf], str(readme), str(datasheet), [configuration(folder), configuration(leaf)])
    text = readme.read_text()
    assert "old" not in text and "after" in text and "at commit abc1234" in text
    assert "| modulator | Noise at 125 C | at most 55 | 30.1 | uVrms | ss_hot | extracted |" in text
    sheet = datasheet.read_text()
    assert "Noise at 125 C" in sheet and "27.25" in sheet and "\nold\n" not in sheet
    assert "OTA1 GBW (MHz)" in sheet


def test_missing_marks_fail(tmp_path):
    folder = run_folder(tmp_path)
    readme = tmp_path / "README.md"
    datasheet = tmp_path / "datasheet.rst"
    readme.write_text("no marks\n")
    datasheet.write_text(".. results: begin\n.. results: end\n")
    with pytest.raises(record.RecordError, match="expected one"):
        results.write("abc1234", [folder], str(readme), str(datasheet), [configuration(folder)])
