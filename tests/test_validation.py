# ------------------------------------------------------------------------------
# test_validation.py   model validation record
# ------------------------------------------------------------------------------

import os

import pytest

from telemetry import validation

LOG = """mean = 0.5
sndr_db = 81.5000
sfdr_db = 84.5000
hd2_dbc = -88.0000
hd3_dbc = -83.2000
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_figures_read_by_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(LOG)
    values = validation.read_figures(str(path))
    assert values == {"sndr_db": 81.5, "sfdr_db": 84.5, "hd2_dbc": -88.0, "hd3_dbc": -83.2}


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(LOG.replace("hd3_dbc", "hd3"))
    with pytest.raises(validation.ValidationError):
        validation.read_figures(str(path))


def test_repeated_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(LOG + "sfdr_db = 70.0\n")
    with pytest.raises(validation.ValidationError, match="2 values of sfdr_db"):
        validation.read_figures(str(path))


def test_record_names_both_sources(tmp_path):
    for corner in validation.CORNERS:
        write(str(tmp_path / "tone" / corner / "spec" / "modulator_tone" / corner / "post.log"), LOG)
        write(str(tmp_path / "model" / "spec" / "model_tone" / corner / "command.log"),
              LOG.replace("84.5000", "86.0000"))
    output = tmp_path / "model_validation.rst"
    validation.write(str(tmp_path / "tone"), str(tmp_path / "model"), str(output))
    text = output.read_text()
    assert text.count("transistor") >= 2 and "86.0" in text and "84.5" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(validation.ValidationError):
        validation.write(str(tmp_path / "tone"), str(tmp_path / "model"), str(tmp_path / "out.rst"))
