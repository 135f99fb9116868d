# ---------------------------------------------------------------------------
# conftest.py
# Import path and case folder for the tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases"
CASES = ROOT / "build" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))


# The raw cases are waveforms, so they are written anew by ngspice from the
# decks in tests/cases for every session and never committed.
@pytest.fixture(scope="session")
def cases() -> Path:
    shutil.rmtree(CASES, ignore_errors=True)
    result = subprocess.run(["sh", str(DECKS / "make_cases.sh"), str(CASES)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"make_cases.sh failed:\n{result.stdout}\n{result.stderr}")
    return CASES


@pytest.fixture
def root() -> Path:
    return ROOT
