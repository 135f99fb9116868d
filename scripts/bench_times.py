#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench_times.py   wall time of each bench run of a sign-off
# ---------------------------------------------------------------------------
# Usage: python3 scripts/bench_times.py [build/signoff/zamlo/spec]
# A run's time is taken from the write of its deck (run.sp) to the last
# write of its ngspice log (run.log), so it holds the simulation alone, under
# the load of the runs that sign-off starts beside it. A command bench has
# no deck of its own, so its run is timed from its header (header.spice) to
# the last write of the command's log (command.log).

import sys
from pathlib import Path

from zamlo.post import run


def run_seconds(folder: Path) -> float:
    if (folder / "run.sp").is_file() or (folder / "run.log").is_file():
        start, end = folder / "run.sp", folder / "run.log"
    elif (folder / "header.spice").is_file() or (folder / "command.log").is_file():
        start, end = folder / "header.spice", folder / "command.log"
    else:
        raise FileNotFoundError(f"{folder} holds neither a deck run (run.sp, run.log) "
                                f"nor a command run (header.spice, command.log)")
    for path in (start, end):
        if not path.is_file():
            raise FileNotFoundError(f"{folder} has no {path.name}")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{folder}: {end.name} is older than {start.name}")
    return seconds


def main() -> None:
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/zamlo/spec")
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise FileNotFoundError(f"{spec} holds no bench folders")

    print("| Bench | Runs | Run time (s) | Where | Total (s) |")
    print("|---|---|---|---|---|")
    grand = 0.0
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise FileNotFoundError(f"{bench} holds no runs")
        times = {run.name: run_seconds(run) for run in runs}
        total = sum(times.values())
        grand += total
        if len(times) <= 6:
            spread = ", ".join(f"{times[name]:.2f}" for name in times)
            where = ", ".join(times)
        else:
            spread = f"{min(times.values()):.2f} to {max(times.values()):.2f}"
            where = f"{len(times)} samples"
        print(f"| {bench.name} | {len(times)} | {spread} | {where} | {total:.1f} |")
    print(f"| all | | | | {grand:.1f} |")


if __name__ == "__main__":
    run(main, "bench_times")
