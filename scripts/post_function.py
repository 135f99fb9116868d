# ---------------------------------------------------------------------------
# post_function.py
# Gain of the fundamentals after the function bench
# ---------------------------------------------------------------------------
# Usage: python3 scripts/post_function.py [RAW_NAME PERIODS]
# The chopped mode's gain bench names its own raw file and takes two periods.

import sys

from zamlo.post import run, run_file
from zamlo.rawfile import read_plot
from zamlo.signals import gain_db

TEST_FREQ = 10e3
PERIODS   = 4
RAW_NAME  = "function.raw"


def main() -> None:
    arguments = sys.argv[1:]
    if len(arguments) not in (0, 2):
        raise ValueError("give no arguments, or a raw file's name and a number of periods")
    raw_name, periods = (arguments[0], int(arguments[1])) if arguments else (RAW_NAME, PERIODS)
    plot = read_plot(run_file(raw_name), "transient")
    common = plot["v(vcm)"]
    value = gain_db(plot["time"], plot["v(inp)"] - common, plot["v(out)"] - common,
                    TEST_FREQ, periods=periods)
    print(f"gain_db = {value:.4f}")


if __name__ == "__main__":
    run(main, "post_function")
