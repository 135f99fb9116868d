# ---------------------------------------------------------------------------
# post_startup.py
# Bias start time after the startup bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from zamlo.rawfile import read_plot
from zamlo.settle import settling_time

RAW_NAME = "startup.raw"
PROBE    = "v(xdut.xl.xo.xb.nr)"

# bias resistor, rppd w 1 um l 19 um, nominal
R_BIAS = 4.98e3

# The final reference current must lie in this band around its designed
# 21 uA, so that a bias left in its zero state settles at its leakage and
# gets no start time instead of a short one.
I_REF_MIN = 10e-6
I_REF_MAX = 40e-6

TOLERANCE = 0.05


def main() -> None:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    plot = read_plot(Path(folder) / RAW_NAME, "transient")
    current = plot[PROBE] / R_BIAS
    final = current[-1]
    if not I_REF_MIN < final < I_REF_MAX:
        raise ValueError(f"final reference current {final * 1e6:.4g} uA lies outside "
                         f"{I_REF_MIN * 1e6:g} to {I_REF_MAX * 1e6:g} uA")
    start = settling_time(plot["time"], current, TOLERANCE)
    print(f"i_ref_ua = {final * 1e6:.3f}")
    print(f"t_start_us = {start * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"post_startup: {error}", file=sys.stderr)
        sys.exit(1)
