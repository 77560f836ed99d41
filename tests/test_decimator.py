# ------------------------------------------------------------------------------
# test_decimator.py   decimator benches, figures and flow reports
# ------------------------------------------------------------------------------

import json
import shutil

import numpy as np
import pytest

from telemetry import decimator, sizing, spectrum


@pytest.fixture(scope="module")
def real():
    return sizing.chosen_design().real


def copy_rtl(root):
    (root / "rtl").mkdir(parents=True)
    for path in (decimator.ROOT / "rtl").glob("*.sv"):
        shutil.copy(path, root / "rtl")
    return root


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_read_among_other_lines():
    text = "word 3 at edge 511: valid 1\nchecked = 270\nfailures =   0\n$finish called\n"
    assert decimator.figures(text, ["checked", "failures"]) == {"checked": 270, "failures": 0}


@pytest.mark.parametrize("text", [
    "checked = 270\n",
    "checked = 270\nfailures = x\n",
    "checked = 270\nfailures = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(decimator.BenchError):
        decimator.figures(text, ["checked", "failures"])


def test_corner_slack_is_the_worse_of_setup_and_hold():
    assert decimator.corner_slack("setup_ns = 180.25\nhold_ns = 0.31\n") == pytest.approx(0.31)
    assert decimator.corner_slack("setup_ns = -1.5\nhold_ns = 0.31\n") == pytest.approx(-1.5)


@pytest.mark.parametrize("text", ["setup_ns = 180.2\n", "setup_ns = nan\nhold_ns = 0.3\n", "hold_ns = 1e30x\n"])
def test_unreadable_slack_fails(text):
    with pytest.raises(decimator.BenchError):
        decimator.corner_slack(text)


def test_sta_script_derates_both_ways():
    script = decimator.sta_script("/lib/slow.lib", "/run/results")
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
    assert "read_spef /run/results/6_final.spef" in script


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_violations_from_route_metrics(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert decimator.route_violations(tmp_path) == 3


def test_violations_from_last_router_line(tmp_path):
    (tmp_path / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 41.\n"
        "[INFO DRT-0199]   Number of violations = 0.\n")
    assert decimator.route_violations(tmp_path) == 0


@pytest.mark.parametrize("name, text", [
    ("5_2_route.json", "{\"detailedroute__route__wirelength\": 10}"),
    ("5_2_route.json", "{\"detailedroute__route__drc_errors\": \"N/A\"}"),
    ("5_2_route.json", "{truncated"),
    ("5_2_route.log", "[INFO DRT-0195] Start detail routing.\n"),
])
def test_unreadable_violations_fail(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    with pytest.raises(decimator.BenchError):
        decimator.route_violations(tmp_path)


def test_no_route_report_fails(tmp_path):
    with pytest.raises(decimator.BenchError):
        decimator.route_violations(tmp_path)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_stimulus_starts_in_reset_and_holds_whole_words(real):
    parts = decimator.segments(real)
    lengths = {name: len(bits) for name, bits in parts if bits is not None}
    assert all(length % decimator.RATIO == 0 for length in lengths.values())
    assert sum(lengths.values()) // decimator.RATIO >= 256
    lines = decimator.stimulus_lines(parts)
    assert lines[:decimator.RESET_CLOCKS] == ["01"] * decimator.RESET_CLOCKS
    assert lines.count("00") == 0
    assert len(lines) == sum(lengths.values()) + 2 * decimator.RESET_CLOCKS


def test_tone_is_the_coherent_5_khz_bin(real):
    bits = dict(decimator.segments(real))["tone"]
    cycles = spectrum.tone_cycles(len(bits))
    assert cycles * 5.12e6 / len(bits) == pytest.approx(5e3)
    samples = 2.0 * bits - 1.0
    assert np.argmax(np.abs(np.fft.rfft(samples))[1:200]) + 1 == cycles


def test_model_dc_means(real):
    parts = dict(decimator.segments(real))
    assert np.mean(parts["dc_pos"][1024:]) == pytest.approx(0.75, abs=0.01)
    assert np.mean(parts["dc_neg"][1024:]) == pytest.approx(0.25, abs=0.01)


def test_stimulus_refuses_other_values():
    with pytest.raises(decimator.BenchError):
        decimator.stimulus_lines([("bad", np.array([0, 1, 2]))])


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def test_bench_passes_on_the_rtl(tmp_path, real):
    values = decimator.bench(tmp_path, real=real)
    assert values["failures"] == 0
    assert values["checked"] >= 256


def test_reset_leaves_no_unknown(tmp_path):
    assert decimator.reset(tmp_path) == {"unknowns": 0, "words": 6}


def test_compile_error_fails(tmp_path):
    root = copy_rtl(tmp_path / "root")
    path = root / decimator.RTL
    path.write_text(path.read_text().replace("endmodule", ""))
    with pytest.raises(decimator.BenchError, match="iverilog"):
        decimator.reset(tmp_path, root=root)


def test_missing_simulator_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decimator.main(["decimator", "reset"]) == 1
    assert "=" not in capsys.readouterr().out


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decimator.main(["decimator", "bench"]) == 1
    assert capsys.readouterr().out == ""
