# ------------------------------------------------------------------------------
# test_record.py   tables of runs made outside CI
# ------------------------------------------------------------------------------

import math

import pytest

from telemetry import record

HEADER = "row,where,value,unit,netlist\n"
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise | at most 55 | 30.1 | uVrms | ss_hot | 24.0 | 30.1 | met on the schematic |
"""


def write_run(folder, values, table=TABLE):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + values)
    (folder / "spec" / "table.md").write_text(table)
    return folder


def test_statistics_of_known_samples():
    values = [record.Value("offset", f"tt sample {k}", number, "mV", "schematic")
              for k, number in enumerate((1.0, 3.0, 8.0), 1)]
    values.append(record.Value("offset", "tt", 100.0, "mV", "schematic"))
    (item,) = record.statistics(values)
    assert item.count == 3
    assert item.mean == pytest.approx(4.0)
    assert item.sigma == pytest.approx(math.sqrt(13.0))
    assert (item.least, item.greatest) == (1.0, 8.0)


def test_extremes_in_either_order():
    for numbers in ((2.0, -5.0, 0.5), (0.5, -5.0, 2.0)):
        values = [record.Value("x", f"tt sample {k}", n, "", "schematic") for k, n in enumerate(numbers, 1)]
        (item,) = record.statistics(values)
        assert (item.least, item.greatest) == (-5.0, 2.0)


def test_single_sample_is_refused():
    with pytest.raises(record.RecordError):
        record.statistics([record.Value("x", "tt sample 1", 1.0, "", "schematic")])


def test_record_names_values_and_verdict(tmp_path):
    folder = write_run(tmp_path / "run", "noise,ss_hot,30.1,uVrms,extracted\n")
    text = record.record("Crossings", str(folder), "make crossings")
    assert "met on the schematic" in text
    assert "30.1" in text and "extracted" in text
    assert "make crossings" in text


def test_garbled_value_fails(tmp_path):
    folder = write_run(tmp_path / "run", "noise,ss_hot,abc,uVrms,extracted\n")
    with pytest.raises(record.RecordError):
        record.record("Crossings", str(folder), "make crossings")


def test_empty_values_fail(tmp_path):
    folder = write_run(tmp_path / "run", "")
    with pytest.raises(record.RecordError):
        record.record("Crossings", str(folder), "make crossings")


def test_missing_table_fails(tmp_path):
    folder = write_run(tmp_path / "run", "noise,ss_hot,30.1,uVrms,extracted\n")
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(OSError):
        record.record("Crossings", str(folder), "make crossings")


def test_garbled_table_fails(tmp_path):
    folder = write_run(tmp_path / "run", "noise,ss_hot,30.1,uVrms,extracted\n", table="| Row |\nnothing\n")
    with pytest.raises(record.RecordError):
        record.record("Crossings", str(folder), "make crossings")
