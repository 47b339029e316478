import pathlib
import shutil

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(autouse=True)
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
