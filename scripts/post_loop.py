# ---------------------------------------------------------------------------
# post_loop.py
# Phase margin and crossover after the loop bench
# ---------------------------------------------------------------------------

from zamlo.loop import unity_crossing
from zamlo.post import run, run_file
from zamlo.rawfile import read_plot

RAW_NAME = "loop.raw"


def main() -> None:
    plot = read_plot(run_file(RAW_NAME), "ac")
    crossover, margin = unity_crossing(plot["frequency"].real, plot["t"])
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")


if __name__ == "__main__":
    run(main, "post_loop")
