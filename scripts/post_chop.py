# ---------------------------------------------------------------------------
# post_chop.py
# Chopped-mode figures after the chop bench
# ---------------------------------------------------------------------------

from zamlo.chop import Timeline, figures
from zamlo.post import run, run_file
from zamlo.rawfile import read_plot

RAW_NAME = "chop.raw"


def constant(plot, name) -> float:
    values = plot[name]
    if values.max() - values.min() > 1e-9 * max(1.0, abs(values.max())):
        raise ValueError(f"{name} is not constant over the record")
    return float(values[0])


def main() -> None:
    plot = read_plot(run_file(RAW_NAME), "transient")
    line = Timeline(fch=constant(plot, "v(t_fch)"), t_on=constant(plot, "v(t_on)"),
                    t_off=constant(plot, "v(t_off)"), t_pd=constant(plot, "v(t_pd)"),
                    n_settle=round(constant(plot, "v(n_settle)")))
    result = figures(plot["time"], plot["v(out)"], plot["v(vcm)"], plot["i(vdd)"], line)
    print(f"fch_khz = {line.fch / 1e3:.3f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run(main, "post_chop")
