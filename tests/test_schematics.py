# ---------------------------------------------------------------------------
# test_schematics.py
# Committed typed-out sheets against their generators
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest


@pytest.mark.parametrize("cell", ["stage1", "clockgen"])
def test_sheet_equals_generator(root, tmp_path, cell):
    subprocess.run([sys.executable, str(root / "xschem" / "gen" / f"{cell}.py"), str(tmp_path)],
                   check=True, timeout=60)
    written = (tmp_path / f"{cell}.sch").read_text()
    committed = (root / "xschem" / f"{cell}.sch").read_text()
    assert written == committed, f"xschem/{cell}.sch differs from what {cell}.py types out"
