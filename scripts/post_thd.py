# ---------------------------------------------------------------------------
# post_thd.py
# THD of the output after the thd bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from zamlo.rawfile import read_plot
from zamlo.signals import thd_dbc

TEST_FREQ = 100e3
PERIODS   = 5
HARMONICS = 5
RAW_NAME  = "thd.raw"


def main() -> None:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    plot = read_plot(Path(folder) / RAW_NAME, "transient")
    output = plot["v(out)"]
    if "v(vcm)" in plot:
        output = output - plot["v(vcm)"]
    value = thd_dbc(plot["time"], output, TEST_FREQ, harmonics=HARMONICS, periods=PERIODS)
    print(f"thd_dbc = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"post_thd: {error}", file=sys.stderr)
        sys.exit(1)
