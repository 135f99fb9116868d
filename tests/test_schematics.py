# ---------------------------------------------------------------------------
# test_schematics.py
# Committed typed-out sheets against their generators
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

SHEETS = {
    "stage1":   ["stage1"],
    "clockgen": ["clockgen"],
    "chop":     ["stage1_chop", "chop1", "chop2"],
}


@pytest.mark.parametrize("generator", sorted(SHEETS))
def test_sheets_equal_generator(root, tmp_path, generator):
    subprocess.run([sys.executable, str(root / "xschem" / "gen" / f"{generator}.py"), str(tmp_path)],
                   check=True, timeout=60)
    for cell in SHEETS[generator]:
        written = (tmp_path / f"{cell}.sch").read_text()
        committed = (root / "xschem" / f"{cell}.sch").read_text()
        assert written == committed, f"xschem/{cell}.sch differs from what {generator}.py types out"
