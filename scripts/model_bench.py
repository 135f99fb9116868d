# ---------------------------------------------------------------------------
# model_bench.py   op-amp model fitted and checked against the transistors
# ---------------------------------------------------------------------------

import math
import os
from pathlib import Path

from zamlo.model_runs import BenchError, extract, finite
from zamlo.post import run

# ---------------------------------------------------------------------------
# Twin windows
# ---------------------------------------------------------------------------
# With ZAMLO_MODEL_TWIN=1 the bench runs at tt as the model-figure fault's
# twin, and stops as soon as the open-loop fit leaves these windows about
# the clean circuit's fitted values at tt. A zero that moves into the right
# half plane reads as a negative ratio, so it is outside too.

TWIN_VARIABLE    = "ZAMLO_MODEL_TWIN"
TWIN_CORNER      = "tt"
CLEAN_GBW_HZ     = 84.6e6
CLEAN_FZ_HZ      = 10.7e6
GBW_WINDOW       = (0.6, 1.6)
FZ_WINDOW        = (0.5, 2.0)
TWIN_PHRASE      = "outside its window"


def judge_twin(loop: dict) -> None:
    failed = []
    for label, value, clean, (low, high) in (
            ("GBW", loop["gbw_hz"], CLEAN_GBW_HZ, GBW_WINDOW),
            ("zero", loop["fz_hz"], CLEAN_FZ_HZ, FZ_WINDOW)):
        ratio = value / clean
        verdict = "inside" if low <= ratio <= high else TWIN_PHRASE
        line = (f"model twin: {label} {value / 1e6:.2f} MHz is {ratio:.3f} times the clean "
                f"{clean / 1e6:.2f} MHz at tt, {verdict} ({low:g} to {high:g})")
        print(line, flush=True)
        if verdict != "inside":
            failed.append(line)
    if failed:
        raise BenchError("; ".join(failed))


def main() -> None:
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist)):
        if not value:
            raise BenchError(f"{name} is not set; run the bench through signoff")
    twin = os.environ.get(TWIN_VARIABLE, "") not in ("", "0")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if twin and corner != TWIN_CORNER:
        raise BenchError(f"the twin runs at {TWIN_CORNER} only, not at {corner}")

    result = extract(Path(folder), Path(header), Path(netlist),
                     judge=judge_twin if twin else None)

    parameters = result["parameters"]
    loop = result["open_loop"]
    limits = result["overdrive"]
    transistor = result["transistor"]
    model = result["model"]
    figures = [
        ("bw_error_pct",            result["bw_error_pct"]),
        ("bw_model_mhz",            model["bw_hz"] / 1e6),
        ("bw_transistor_mhz",       transistor["bw_hz"] / 1e6),
        ("gbw_mhz",                 loop["gbw_hz"] / 1e6),
        ("a0_db",                   20 * math.log10(loop["a0"])),
        ("p1_hz",                   loop["p1_hz"]),
        ("p2_mhz",                  loop["p2_hz"] / 1e6),
        ("fz_mhz",                  loop["fz_hz"] / 1e6),
        ("fm_mhz",                  loop["fm_hz"] / 1e6),
        ("slew_rise_v_per_us",      limits["slew_rise"] / 1e6),
        ("slew_fall_v_per_us",      limits["slew_fall"] / 1e6),
        ("gm1_ms",                  parameters["gm1"] * 1e3),
        ("itail_ua",                parameters["itail"] * 1e6),
        ("vos_mv",                  parameters["vos"] * 1e3),
        ("cin_diff_pf",             parameters["cin_diff"] * 1e12),
        ("cin_cm_pf",               parameters["cin_cm"] * 1e12),
        ("r1_mohm",                 parameters["r1"] / 1e6),
        ("c1_pf",                   parameters["c1"] * 1e12),
        ("gm2_ms",                  parameters["gm2"] * 1e3),
        ("r2_kohm",                 parameters["r2"] / 1e3),
        ("c2_pf",                   parameters["c2"] * 1e12),
        ("gout",                    parameters["gout"]),
        ("rout_ohm",                parameters["rout"]),
        ("a2_per_v",                parameters["a2"]),
        ("a3_per_v2",               parameters["a3"]),
        ("vout_idle_v",             parameters["vout_idle"]),
        ("vol_v",                   parameters["vol"]),
        ("voh_v",                   parameters["voh"]),
        ("en_white_nv",             parameters["en_white"] * 1e9),
        ("en_flicker_1k_nv",        parameters["en_flicker_1k"] * 1e9),
        ("af",                      parameters["af"]),
        ("en_stage2_nv",            parameters["en_stage2"] * 1e9),
        ("fc_stage2_mhz",           parameters["fc_stage2"] / 1e6),
        ("noise_ratio_10k",         result["noise_ratio_10k"]),
        ("noise_int_error_pct",     result["noise_int_error_pct"]),
        ("noise_int_model_uv",      result["noise_int_model_v"] * 1e6),
        ("noise_int_transistor_uv", result["noise_int_transistor_v"] * 1e6),
        ("thd_model_dbc",           model["thd_dbc"]),
        ("thd_transistor_dbc",      transistor["thd_dbc"]),
    ]
    for name, value in figures:
        print(f"{name} = {finite(value):.6g}")


if __name__ == "__main__":
    run(main, "model_bench")
