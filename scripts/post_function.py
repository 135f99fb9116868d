# ---------------------------------------------------------------------------
# post_function.py
# Gain of the fundamentals after the function bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from zamlo.rawfile import read_plot
from zamlo.signals import gain_db

TEST_FREQ = 10e3
PERIODS   = 4
RAW_NAME  = "function.raw"


def main() -> None:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    plot = read_plot(Path(folder) / RAW_NAME, "transient")
    common = plot["v(vcm)"]
    value = gain_db(plot["time"], plot["v(inp)"] - common, plot["v(out)"] - common,
                    TEST_FREQ, periods=PERIODS)
    print(f"gain_db = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"post_function: {error}", file=sys.stderr)
        sys.exit(1)
