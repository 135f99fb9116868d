# ---------------------------------------------------------------------------
# post_loop.py
# Phase margin and crossover after the loop bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from zamlo.loop import unity_crossing
from zamlo.rawfile import read_plot

RAW_NAME = "loop.raw"


def main() -> None:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    plot = read_plot(Path(folder) / RAW_NAME, "ac")
    crossover, margin = unity_crossing(plot["frequency"].real, plot["t"])
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"post_loop: {error}", file=sys.stderr)
        sys.exit(1)
