import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
