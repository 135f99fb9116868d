# ---------------------------------------------------------------------------
# post_function.py
# Gain of the fundamentals after the function bench
# ---------------------------------------------------------------------------

from zamlo.post import run, run_file
from zamlo.rawfile import read_plot
from zamlo.signals import gain_db

TEST_FREQ = 10e3
PERIODS   = 4
RAW_NAME  = "function.raw"


def main() -> None:
    plot = read_plot(run_file(RAW_NAME), "transient")
    common = plot["v(vcm)"]
    value = gain_db(plot["time"], plot["v(inp)"] - common, plot["v(out)"] - common,
                    TEST_FREQ, periods=PERIODS)
    print(f"gain_db = {value:.4f}")


if __name__ == "__main__":
    run(main, "post_function")
