# ---------------------------------------------------------------------------
# post_thd.py
# THD of the output after the thd bench
# ---------------------------------------------------------------------------

from zamlo.post import run, run_file
from zamlo.rawfile import read_plot
from zamlo.signals import THD_FREQ, THD_HARMONICS, THD_PERIODS, thd_dbc

RAW_NAME = "thd.raw"


def main() -> None:
    plot = read_plot(run_file(RAW_NAME), "transient")
    output = plot["v(out)"]
    if "v(vcm)" in plot:
        output = output - plot["v(vcm)"]
    value = thd_dbc(plot["time"], output, THD_FREQ, harmonics=THD_HARMONICS,
                    periods=THD_PERIODS)
    print(f"thd_dbc = {value:.3f}")


if __name__ == "__main__":
    run(main, "post_thd")
