import os
import shutil
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# TEMPORARY FILES
# The runs of the tests, Dask's scratch folder among them, stay under build/ rather than in the shared temporary
# folder. TMPDIR is set for the worker processes that Dask starts, and tempfile's cache for this one.
SCRATCH = ROOT / "build/tests"
(SCRATCH / "tmp").mkdir(parents=True, exist_ok=True)
os.environ["TMPDIR"] = str(SCRATCH / "tmp")
tempfile.tempdir = str(SCRATCH / "tmp")


def pytest_configure(config):
    if config.option.basetemp is None:
        config.option.basetemp = str(SCRATCH / "runs")


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
