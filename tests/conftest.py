# ------------------------------------------------------------------------------
# conftest.py   fixtures shared by the tests
# ------------------------------------------------------------------------------

import shutil

import pytest


@pytest.fixture
def ngspice():
    """Tests that run the simulator fail, never skip, where it is missing."""
    path = shutil.which("ngspice")
    assert path, "ngspice is not installed"
    return path
