# ------------------------------------------------------------------------------
# test_step.py   print-step comparison of modulator_dc
# ------------------------------------------------------------------------------

import pytest

from telemetry import step


def log_text(bits, mean=0.75, power=412.5, peak1=0.31, peak2=0.52):
    lines = ["ngspice", "level = 1.8"]
    lines += [f"bit {cycle} {bit}" for cycle, bit in enumerate(bits, 1)]
    lines += [f"mean = {mean:e}", f"peak1_v = {peak1:e}", f"peak2_v = {peak2:e}", f"power_uw = {power:e}"]
    return "\n".join(lines) + "\n"


def write(folder, bench, name, text):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def stream():
    return [1 if k % 4 else 0 for k in range(319)]


def test_first_difference_both_orders():
    a = stream()
    b = list(a)
    b[99] ^= 1
    b[200] ^= 1
    assert step.first_difference(a, b) == 100
    assert step.first_difference(b, a) == 100
    assert step.first_difference(a, list(a)) is None


def test_pairs_and_figures(tmp_path):
    bits = stream()
    other = list(bits)
    other[9] ^= 1
    write(tmp_path, "modulator_dc", "tt_vin_0.4", log_text(other, power=413.0, peak1=0.33))
    write(tmp_path, "modulator_dc_fine", "tt_vin_0.4", log_text(bits, power=412.5, peak1=0.31))
    (pair,) = step.compare([str(tmp_path)])
    assert (pair.first, pair.differing) == (10, 1)
    assert pair.coarse["power_uw"] == 413.0 and pair.fine["power_uw"] == 412.5
    text = step.report([pair], "make deck-step")
    assert "+0.121" in text
    assert "+0.0200" in text


def test_truncated_stream_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(stream()[:300]))
    with pytest.raises(step.StepError, match="cycles 1 to 319"):
        step.read_run(str(path))


def test_missing_and_repeated_figures_fail(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(stream()).replace("peak2_v", "other"))
    with pytest.raises(step.StepError, match="no peak2_v"):
        step.read_run(str(path))
    path.write_text(log_text(stream()) + "mean = 0.5\n")
    with pytest.raises(step.StepError, match="twice"):
        step.read_run(str(path))
    with pytest.raises(step.StepError):
        step.read_run(str(tmp_path / "absent.log"))


def test_unpaired_run_fails(tmp_path):
    write(tmp_path, "modulator_dc", "tt_vin_0.4", log_text(stream()))
    write(tmp_path, "modulator_dc_fine", "ss_cold_vin_0.4", log_text(stream()))
    with pytest.raises(step.StepError, match="unpaired"):
        step.compare([str(tmp_path)])


def test_run_names_pair_with_the_deck_input():
    assert step.run_key("tt_vin_0.4_sample_3") == ("tt", 0.4, 3)
    assert step.run_key("tt_sample_3") == ("tt", 0.4, 3)
    assert step.run_key("ss_cold_vin_-0.4") == ("ss_cold", -0.4, 0)
    assert step.run_key("ff_hot") == ("ff_hot", 0.4, 0)
    with pytest.raises(step.StepError):
        step.run_key("TT vin")


def test_a_sample_pairs_across_names(tmp_path):
    write(tmp_path, "modulator_dc", "tt_vin_0.4_sample_2", log_text(stream()))
    write(tmp_path, "modulator_dc_fine", "tt_sample_2", log_text(stream()))
    (pair,) = step.compare([str(tmp_path)])
    assert pair.name == "tt +0.4 V sample 2" and pair.first is None


def test_incomplete_pair_fails_unless_listed(tmp_path):
    write(tmp_path, "modulator_dc", "tt_vin_0.4", log_text(stream()))
    write(tmp_path, "modulator_dc_fine", "tt_vin_0.4", log_text(stream()))
    write(tmp_path, "modulator_dc", "tt_vin_0.4_sample_1", log_text(stream()))
    write(tmp_path, "modulator_dc_fine", "tt_sample_1", "ngspice\nkilled\n")
    with pytest.raises(step.StepError, match="cycles 1 to 319"):
        step.compare([str(tmp_path)])
    pairs = step.compare([str(tmp_path)], listed_incomplete=True)
    assert [bool(pair.missing) for pair in pairs] == [False, True]
    text = step.report(pairs, "make deck-step")
    assert "not run to the end" in text and "tt +0.4 V sample 1" in text
