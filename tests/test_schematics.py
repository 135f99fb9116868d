# ---------------------------------------------------------------------------
# test_schematics.py
# Committed sheets against their generators
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

SHEETS = {
    "bias_follower.py": ["bias.sch", "follower.sch"],
    "stages.py": ["stage1.sch", "stage2.sch"],
}


@pytest.mark.parametrize("generator", sorted(SHEETS))
def test_sheet_equals_generator(root, tmp_path, generator):
    subprocess.run([sys.executable, str(root / "xschem" / "gen" / generator), str(tmp_path)],
                   check=True, timeout=60)
    for sheet in SHEETS[generator]:
        written = (tmp_path / sheet).read_text()
        committed = (root / "xschem" / sheet).read_text()
        assert written == committed, f"xschem/{sheet} differs from what {generator} types out"
