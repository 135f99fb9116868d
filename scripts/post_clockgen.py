# ---------------------------------------------------------------------------
# post_clockgen.py
# Phase figures after the clockgen bench
# ---------------------------------------------------------------------------

from zamlo.clockgen import Record, figures
from zamlo.post import run, run_file
from zamlo.rawfile import read_plot

RAW_NAME = "clockgen.raw"


def main() -> None:
    plot = read_plot(run_file(RAW_NAME), "transient")
    record = Record(time=plot["time"], clk=plot["v(clk)"], pd=plot["v(pd)"],
                    p1=plot["v(p1)"], p2=plot["v(p2)"], supply=plot["v(vdd)"],
                    supply_current=-plot["i(vdd)"])
    result = figures(record)
    print(f"nonoverlap_ns = {result['nonoverlap'] * 1e9:.4f}")
    print(f"nonoverlap_max_ns = {result['nonoverlap_max'] * 1e9:.4f}")
    print(f"width_error_pct = {result['width_error'] * 100:.5f}")
    print(f"edge_ns = {result['edge_rise'] * 1e9:.4f}")
    print(f"edge_fall_ns = {result['edge_fall'] * 1e9:.4f}")
    print(f"p1_held_v = {result['p1_held']:.5f}")
    print(f"p2_held_v = {result['p2_held']:.5f}")
    print(f"held_off_v = {result['held_off']:.6g}")
    print(f"idle_current_na = {result['idle_current'] * 1e9:.6g}")
    print(f"pd_phase_v = {result['pd_level']:.6g}")
    print(f"pd_current_na = {result['pd_current'] * 1e9:.6g}")


if __name__ == "__main__":
    run(main, "post_clockgen")
