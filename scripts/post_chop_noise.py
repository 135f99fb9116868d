# ---------------------------------------------------------------------------
# post_chop_noise.py
# Chopped noise estimate after the chop_noise bench
# ---------------------------------------------------------------------------

from zamlo.chop_noise import (ESTIMATE_FREQUENCIES, FIT_FREQUENCIES, SIDE_OF, SIDES, SUBGROUPS,
                              ChopNoiseError, chopped_estimate, fit_error, nv, point_at, read_fch,
                              read_points)
from zamlo.post import run, run_file

FCH_NAME    = "chop_fch.txt"
GROUPS_NAME = "chop_noise_groups.txt"

UNCHOPPED = {"vn_10_nv": 10.0, "vn_1k_nv": 1e3, "vn_100k_nv": 100e3}

# The estimate rests on the inside fit, so a fit that misses its own points
# by more than this gives no figure.
INSIDE_FIT_MAX_ERROR = 0.10


def label(frequency: float) -> str:
    return f"{frequency / 1e3:g}k" if frequency >= 1e3 else f"{frequency:g}"


def group_table(estimate) -> str:
    lines = [f"{'group':<13} {'side':<8} {'W (nV/rtHz)':>12} {'K^0.5 at 1 Hz (nV/rtHz)':>24} "
             f"{'af':>6} {'fit error (%)':>14}"]
    frequencies = list(FIT_FREQUENCIES)
    for group in [*SIDES, *(name for name, _, _ in SUBGROUPS)]:
        fit = estimate.fits[group]
        if group in SIDES:
            powers = [point_at(estimate.points, frequency).side(group) for frequency in frequencies]
        else:
            powers = [point_at(estimate.points, frequency).groups[group] for frequency in frequencies]
        side = group if group in SIDES else SIDE_OF[group]
        lines.append(f"{group:<13} {side:<8} {nv(fit.white):12.3f} {nv(fit.flicker):24.2f} "
                     f"{fit.exponent:6.3f} {100 * fit_error(fit, frequencies, powers):14.2f}")
    return "\n".join(lines) + "\n"


def main() -> None:
    fch = read_fch(run_file(FCH_NAME))
    points = read_points(run_file("."))
    estimate = chopped_estimate(points, fch)

    inside = estimate.fits["inside"]
    powers = [point_at(points, frequency).side("inside") for frequency in FIT_FREQUENCIES]
    error = fit_error(inside, FIT_FREQUENCIES, powers)
    if error > INSIDE_FIT_MAX_ERROR:
        raise ChopNoiseError(f"the inside fit misses its points by {100 * error:.1f}%")
    run_file(GROUPS_NAME).write_text(group_table(estimate))

    for frequency in ESTIMATE_FREQUENCIES:
        print(f"vn_{label(frequency)}_estimate_nv = {nv(estimate.chopped(frequency)):.4f}")
    for name, frequency in UNCHOPPED.items():
        print(f"{name} = {nv(estimate.unchopped(frequency)):.4f}")
    for side in SIDES:
        fit = estimate.fits[side]
        print(f"{side}_white_nv = {nv(fit.white):.4f}")
        print(f"{side}_flicker_1hz_nv = {nv(fit.flicker):.3f}")
        print(f"{side}_exponent = {fit.exponent:.4f}")
    print(f"inside_fit_error_pct = {100 * error:.3f}")
    print(f"fch_khz = {fch / 1e3:g}")


if __name__ == "__main__":
    run(main, "post_chop_noise")
