#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chop_plot.py   unchopped and chopped input noise for the datasheet
# ---------------------------------------------------------------------------
# Usage: python3 scripts/chop_plot.py [--fch 200e3]

import argparse
import datetime
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from zamlo.chop_noise import DEFAULT_FCH, ChopNoiseError, chopped_estimate, nv, read_points
from zamlo.records import commit_name

CONFIG = Path("sweeps/chop_noise.toml")
BENCH  = "chop_noise_plot"
CORNER = "tt"
RUNS   = Path("build/chop-noise/plot")
PNG    = Path("doc/chop_noise.png")

# 640 x 400 px
SIZE_IN = (6.4, 4.0)
DPI     = 100
MAX_KB  = 100


class PlotError(Exception):
    pass


def simulate() -> Path:
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", CORNER, "--out", str(RUNS)]
    print("chop_plot:", " ".join(command), flush=True)
    started = time.time()
    if subprocess.run(command).returncode:
        raise PlotError(f"signoff sim {BENCH} failed")
    folder = RUNS / "spec" / BENCH / CORNER
    log = folder / "run.log"
    if not log.is_file() or log.stat().st_mtime < started:
        raise PlotError(f"{log} was not written by this run")
    return folder


def draw(points: list, fch: float, caption: str) -> None:
    estimate = chopped_estimate(points, fch)
    frequencies = [point.frequency for point in points]
    unchopped = [nv(point.total) for point in points]
    chopped = [nv(estimate.chopped(frequency)) for frequency in frequencies]

    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.loglog(frequencies, unchopped, color="C0", label="unchopped (clock held), .noise")
    axis.loglog(frequencies, chopped, color="C3", linestyle="--",
                label=f"chopped at {fch / 1e3:g} kHz, estimate")
    axis.axvline(fch / 20, color="0.6", linestyle=":", linewidth=1)
    axis.annotate("fch/20", (fch / 20, 0.15), xycoords=("data", "axes fraction"), ha="right",
                  va="bottom", fontsize=8, color="0.4", rotation=90)
    axis.set_xlim(frequencies[0], frequencies[-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.grid(True, which="major", color="0.8")
    axis.grid(True, which="minor", color="0.93")
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title(f"Input-referred noise, {CORNER} (3.3 V, 27 C), schematic", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PNG, dpi=DPI, metadata={"Software": "scripts/chop_plot.py", "Description": caption})
    plt.close(figure)
    size_kb = PNG.stat().st_size / 1024
    if size_kb > MAX_KB:
        raise PlotError(f"{PNG} is {size_kb:.0f} KB, over {MAX_KB} KB")


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(description="Chopped noise estimate against the unchopped noise")
    parser.add_argument("--fch", type=float, default=DEFAULT_FCH)
    args = parser.parse_args(argv)
    try:
        commit = commit_name(PNG, PlotError)
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        points = read_points(simulate())
        caption = (f"signoff sim {CONFIG} {BENCH} --corner {CORNER}, commit {commit}, {stamp}. "
                   "Drawn by scripts/chop_plot.py (make chop-plot).")
        draw(points, args.fch, caption)
    except (PlotError, ChopNoiseError, ValueError) as error:
        print(f"chop_plot: {error}", file=sys.stderr)
        return 1
    print(f"chop_plot: {PNG} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
