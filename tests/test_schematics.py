# ---------------------------------------------------------------------------
# test_schematics.py
# Committed stage1 sheet against its generator
# ---------------------------------------------------------------------------

import subprocess
import sys


def test_stage1_equals_generator(root, tmp_path):
    subprocess.run([sys.executable, str(root / "xschem" / "gen" / "stage1.py"), str(tmp_path)],
                   check=True, timeout=60)
    written = (tmp_path / "stage1.sch").read_text()
    committed = (root / "xschem" / "stage1.sch").read_text()
    assert written == committed, "xschem/stage1.sch differs from what stage1.py types out"


def test_chopped_sheets_equal_generator(root, tmp_path):
    subprocess.run([sys.executable, str(root / "xschem" / "gen" / "chop.py"), str(tmp_path)],
                   check=True, timeout=60)
    for sheet in ("stage1_chop.sch", "chop1.sch", "chop2.sch"):
        written = (tmp_path / sheet).read_text()
        committed = (root / "xschem" / sheet).read_text()
        assert written == committed, f"xschem/{sheet} differs from what chop.py types out"
