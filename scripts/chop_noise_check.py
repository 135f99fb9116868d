#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chop_noise_check.py   transient cross-check of the chopped noise estimate
# ---------------------------------------------------------------------------
# Usage: python3 scripts/chop_noise_check.py [--record-ms 20] [--piece-ms 2.5] [--config TOML] [--reuse]
#
# The record runs as pieces of --piece-ms in parallel (signoff sim --at
# piece=0,1,...), each from SETTLE before its start on the record's own
# samples, and their outputs are joined. The source is XSPICE's filesource,
# which reads the record once in order: ngspice's PWL source searches its
# points from the first at every evaluation, so its time grows with the
# square of the record's length (doc/failures.rst, section 29). When a
# piece stops short, the pieces before it are analysed and written as a
# partial record, and the check exits with 1. --reuse analyses the run
# folders of the last call again without simulating.

import argparse
import datetime
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from zamlo.chop_noise import (DEFAULT_FCH, ChopNoiseError, band_mean, chop_sign, chopped_estimate,
                              demodulated, noise_record, nv, point_at, read_fch, read_points, welch)
from zamlo.rawfile import RawFileError, read_plot
from zamlo.records import commit_name, heading, simple_table

CONFIG = Path("sweeps/chop_noise.toml")
RUNS   = Path("build/chop-noise")
SOURCE = RUNS / "inside_noise.spice"
DOC    = Path("doc/chop_noise.rst")
CORNER = "tt"
CELL   = "zamlo_chop"

# timing of the record, and the deck's clock (first rise at a quarter period, 2 ns edges)
FCH        = DEFAULT_FCH
STEP       = 50e-9
SETTLE     = 0.2e-3
RECORD_MIN = 20e-3
PIECE      = 2.5e-3
SEED       = 1
CLOCK_RISE = 0.25 / FCH + 1e-9

# Welch segments of 4 ms, averaged over 0.5 kHz to 4 kHz
SEGMENT   = 4e-3
BAND      = (500.0, 4000.0)
GAIN      = 10.0
TOLERANCE = 0.20


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def fresh(folder: Path, started: float | None) -> Path:
    """A run folder, which must be younger than started unless runs are reused."""
    if not folder.is_dir():
        raise CheckError(f"signoff sim left no run folder {folder}")
    if started is not None and (folder / "run.log").stat().st_mtime < started:
        raise CheckError(f"{folder / 'run.log'} is older than this run")
    return folder


def simulate(config: Path, bench: str, pieces: int = 0, reuse: bool = False) -> tuple[list, str]:
    """The run folders of a bench at the corner, one for each piece when pieces > 0,
    and what failed in signoff sim ('' when nothing did).

    A failed run without pieces raises; with pieces, the pieces are read as far
    as they got.
    """
    out = RUNS / bench
    runs = out / "spec" / bench
    started, failure = None, ""
    if reuse:
        print(f"chop_noise_check: the runs in {runs} are read as they stand", flush=True)
    else:
        command = ["signoff", "sim", str(config), bench, "--corner", CORNER, "--out", str(out)]
        if pieces:
            command += ["--at", "piece=" + ",".join(str(piece) for piece in range(pieces))]
        print("chop_noise_check:", " ".join(command), flush=True)
        started = time.time()
        result = subprocess.run(command)
        if result.returncode:
            failure = f"signoff sim {bench} exited with {result.returncode}"
            if not pieces:
                raise CheckError(failure)
    if not pieces:
        return [fresh(runs / CORNER, started)], failure
    found = {}
    for folder in runs.glob(f"{CORNER}_piece_*"):
        try:
            found[float(folder.name.removeprefix(f"{CORNER}_piece_"))] = folder
        except ValueError:
            raise CheckError(f"a run folder {folder} names no piece") from None
    if sorted(found) != list(range(pieces)):
        raise CheckError(f"signoff sim {bench} left the pieces {sorted(found)}, not 0 to {pieces - 1}")
    return [fresh(found[piece], started) for piece in range(pieces)], failure


def write_source(record: np.ndarray, path: Path, piece: float, settle: float = SETTLE,
                 step: float = STEP) -> None:
    """The record as a data file and an include that plays it for the deck's piece.

    Piece k plays the record from k * piece on, for settle + piece, so that
    its part after the settling time follows piece k - 1's.
    """
    data = path.with_suffix(".txt")
    path.parent.mkdir(parents=True, exist_ok=True)
    data.write_text("".join(f"{index * step:.9e} {value:.6e}\n" for index, value in enumerate(record)))
    path.write_text("\n".join([
        f"* {path.name}   seeded inside noise, written by scripts/chop_noise_check.py",
        f"* with its record in {data.name}",
        f".param noise_step  = {step:.6g}",
        f".param noise_piece = {piece:.9g}",
        f".param noise_stop  = {settle + piece:.9g}",
        "anoise %v([noise]) noise_record",
        f'.model noise_record filesource (file="{data.resolve()}" amploffset=[0] amplscale=[1]',
        "+ timeoffset={-piece*noise_piece} timescale=1 timerelative=false amplstep=false)",
        ""]))


def stop_reason(folder: Path) -> str:
    """ngspice's own words on why a run ended early, from its log."""
    try:
        lines = (folder / "run.log").read_text(errors="replace").splitlines()
    except OSError as error:
        return f"its log can't be read: {error}"
    said = [line.strip() for line in lines if "doAnalyses" in line or "Timestep too small" in line]
    return said[-1] if said else "its log gives no reason"


def transient_output(folders: list, count: int) -> tuple[np.ndarray, int, str]:
    """out on the record's grid after the settling time, each piece's in turn, up to
    the first piece that stops short; with the count of whole pieces and what stopped."""
    grid = SETTLE + np.arange(count) * STEP
    joined, stopped = [], ""
    for index, folder in enumerate(folders):
        try:
            plot = read_plot(folder / "chop_transient.raw", "transient")
        except (OSError, RawFileError) as error:
            stopped = f"piece {index}'s raw file can't be read: {error}"
            break
        times, out = plot["time"].real, plot["v(out)"].real
        if times[-1] < grid[-1] * (1 - 1e-9):
            stopped = (f"piece {index} stopped at {times[-1] * 1e3:.5f} ms of its "
                       f"{grid[-1] * 1e3:g} ms ({stop_reason(folder)})")
            break
        joined.append(np.interp(grid, times, out))
    if not joined:
        raise CheckError(f"no piece of the record is whole: {stopped}")
    return np.concatenate(joined), len(joined), stopped


def whole_periods(length: float, what: str) -> None:
    periods = length * FCH
    if length <= 0 or abs(periods - round(periods)) > 1e-6:
        raise CheckError(f"{what} of {length * 1e3:g} ms is not a whole number of clock periods")


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def document(figures: dict, run: dict) -> str:
    inside = figures["inside fit"]
    settings = [
        ["Corner and view", f"{CORNER} (3.3 V, 27 C), flat schematic of {CELL}"],
        ["Clock", f"{FCH / 1e3:g} kHz, 2 ns edges"],
        ["Inside fit, W", f"{nv(inside.white):.3f} nV/rtHz"],
        ["Inside fit, K^0.5 at 1 Hz", f"{nv(inside.flicker):.1f} nV/rtHz"],
        ["Inside fit, af", f"{inside.exponent:.4f}"],
        ["Seed", f"{SEED}"],
        ["Record step", f"{STEP * 1e9:g} ns"],
        ["Settling time of each piece, not analysed", f"{SETTLE * 1e3:g} ms"],
        ["Record analysed", f"{run['record'] * 1e3:g} ms, the first {run['done']} of {run['pieces']} "
                            f"pieces of {run['piece'] * 1e3:g} ms run in parallel"],
        ["Welch segments", f"{SEGMENT * 1e3:g} ms, Hann, half overlap"],
        ["Band averaged", f"{BAND[0] / 1e3:g} kHz to {BAND[1] / 1e3:g} kHz"],
        ["Transient's run time, all pieces", "not timed (runs reused)" if run["minutes"] is None
                                             else f"{run['minutes']:.0f} min"],
    ]
    results = [
        ["Estimate, inside part", f"{figures['estimate inside']:.3f}"],
        ["Transient, input-referred", f"{figures['transient']:.3f}"],
        ["The same record chopped in Python, no channel", f"{figures['replay']:.3f}"],
        ["Estimate, outside part at 1 kHz", f"{figures['outside']:.3f}"],
        ["Estimate at 1 kHz", f"{figures['estimate']:.3f}"],
        ["Transient with the outside part added", f"{figures['transient total']:.3f}"],
    ]
    error = figures["error"]
    verdict = "pass" if abs(error) <= TOLERANCE else "miss"
    partial = []
    if run["stopped"]:
        verdict += " on a partial record"
        partial = [
            f"**This record is partial.** Of the {run['pieces']} pieces, {run['stopped']}, so "
            f"only the first {run['done']}, {run['record'] * 1e3:g} ms against the "
            f"{RECORD_MIN * 1e3:g} ms that the cross-check asks, are analysed; the pieces after "
            "it are left out, since the Welch segments need a record without a gap. "
            "``make chop-noise`` failed on this run.",
            "",
        ]
    return "\n".join([
        ".. Generated by scripts/chop_noise_check.py (make chop-noise). Do not edit by hand.",
        "",
        heading("Chopped noise, transient cross-check", "="),
        "",
        (f"Analysed on {run['stamp']} at commit {run['commit']} by ``python3 "
         "scripts/chop_noise_check.py --reuse`` from the run folders that the last ``make "
         "chop-noise`` left in build/chop-noise, without simulating again."
         if run["minutes"] is None else
         f"Made by ``make chop-noise`` on {run['stamp']} at commit {run['commit']}."),
        "",
        "The chopped noise estimate rests on one .noise run with the clock held, in which the "
        "devices between the choppers (pair, mirror, CH2) are fitted as W + K/f^af and "
        "demodulated by the chopping square wave, and the devices outside keep their own "
        "spectrum. ngspice's devices are silent in a transient, so the cross-check adds a "
        "seeded piecewise-linear source with the inside fit's spectrum in series with the "
        "input and multiplies it in the bench by the chopping sign (+1 while clk is low), "
        "which places it after CH1 as the pair's own noise sits. The record runs as pieces in "
        "parallel, each from the settling time before its start on the record's own samples, "
        "and the pieces' outputs are joined, so the output's grid is that of one run. The source "
        "is XSPICE's filesource, which sets no breakpoints at the record's points, so the "
        "simulator may step across one; that smooths the record only near 1/step. "
        "The transient's output then "
        "holds no noise but that source's, so its input-referred density (out over the gain "
        "of 10) is compared with the estimate's inside part. The outside part, which the transient does "
        "not hold, is added to both only for the totals.",
        "",
        *partial,
        "The following table gives the run's settings.",
        "",
        simple_table(["Setting", "Value"], settings),
        "",
        "The following table gives the densities. The first three are means over the Welch "
        "bins of the band above, over which the estimate's inside part changes by "
        f"{100 * figures['flatness']:.2f}%.",
        "",
        simple_table(["Density", "nV/rtHz"], results),
        "",
        f"The transient lies {100 * error:+.1f}% from the estimate's inside part, against a "
        f"tolerance of {100 * TOLERANCE:g}%, which is a **{verdict}**. The same record chopped "
        f"in Python lies {100 * figures['replay error']:+.1f}% from it, which is the record's "
        "own scatter about its spectrum.",
        "",
    ])


def analyse(config: Path, record_length: float, piece_length: float, reuse: bool = False) -> tuple[dict, dict]:
    whole_periods(SETTLE, "the settling time")
    whole_periods(piece_length, "a piece")
    pieces = round(record_length / piece_length)
    if pieces < 1 or abs(pieces * piece_length - record_length) > 1e-9 * record_length:
        raise CheckError(f"a record of {record_length * 1e3:g} ms is not a whole number of "
                         f"pieces of {piece_length * 1e3:g} ms")
    [folder], _ = simulate(config, "chop_noise", reuse=reuse)
    fch = read_fch(folder / "chop_fch.txt")
    if not math.isclose(fch, FCH, rel_tol=1e-9):
        raise CheckError(f"the estimate ran at fch = {fch:g} Hz, not {FCH:g} Hz")
    points = read_points(folder)
    estimate = chopped_estimate(points, fch)
    inside = estimate.fits["inside"]

    settle_count = round(SETTLE / STEP)
    piece_count = round(piece_length / STEP)
    record = noise_record(inside, STEP, settle_count + pieces * piece_count + 1, SEED)
    write_source(record, SOURCE, piece_length)

    started = time.time()
    folders, failure = simulate(config, "chop_transient", pieces, reuse)
    minutes = None if reuse else (time.time() - started) / 60
    transient, done, stopped = transient_output(folders, piece_count)
    if failure and not stopped:
        raise CheckError(f"{failure}, though every piece reached its end")
    analysed = done * piece_count

    segment = round(SEGMENT / STEP)
    frequencies, density = welch(transient / GAIN, STEP, segment)
    measured = band_mean(frequencies, density, *BAND)

    grid = SETTLE + np.arange(analysed) * STEP
    chopped = record[settle_count:settle_count + analysed] * chop_sign(grid, FCH, CLOCK_RISE)
    replay = band_mean(*welch(chopped, STEP, segment), *BAND)

    chosen = frequencies[(frequencies >= BAND[0]) & (frequencies <= BAND[1])]
    expected = demodulated(inside, chosen, fch)
    outside = point_at(points, 1e3).side("outside")
    figures = {
        "inside fit": inside,
        "estimate inside": nv(float(np.mean(expected))),
        "transient": nv(measured),
        "replay": nv(replay),
        "outside": nv(outside),
        "estimate": nv(estimate.chopped(1e3)),
        "transient total": nv(measured + outside),
        "flatness": float(expected.max() / expected.min() - 1),
    }
    figures["error"] = figures["transient"] / figures["estimate inside"] - 1
    figures["replay error"] = figures["replay"] / figures["estimate inside"] - 1
    return figures, {"record": analysed * STEP, "minutes": minutes, "pieces": pieces, "piece": piece_length,
                     "done": done, "stopped": stopped}


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(description="Transient cross-check of the chopped noise estimate")
    parser.add_argument("--record-ms", type=float, default=RECORD_MIN * 1e3,
                        help="record analysed; below 20 ms a trial that writes no record")
    parser.add_argument("--piece-ms", type=float, default=PIECE * 1e3,
                        help="length of each piece, run in parallel after its own settling time")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the run folders of the last call again without simulating")
    args = parser.parse_args(argv)
    record_length = args.record_ms * 1e-3
    try:
        commit = commit_name(DOC, CheckError)
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        figures, run = analyse(args.config, record_length, args.piece_ms * 1e-3, args.reuse)
    except (CheckError, ChopNoiseError, ValueError) as error:
        print(f"chop_noise_check: {error}", file=sys.stderr)
        return 1

    verdict = "pass" if abs(figures["error"]) <= TOLERANCE else "miss"
    print(f"  estimate, inside part    {figures['estimate inside']:7.3f} nV/rtHz")
    print(f"  transient                {figures['transient']:7.3f} nV/rtHz ({100 * figures['error']:+.1f}%, {verdict})")
    print(f"  record chopped in Python {figures['replay']:7.3f} nV/rtHz ({100 * figures['replay error']:+.1f}%)")
    if record_length < RECORD_MIN * (1 - 1e-9):
        print(f"  a trial of {args.record_ms:g} ms: {DOC} is left as it is")
        return 0
    DOC.write_text(document(figures, {**run, "commit": commit, "stamp": stamp}))
    print(f"  {DOC} rewritten")
    if run["stopped"]:
        print(f"chop_noise_check: a partial record of {run['record'] * 1e3:g} ms: {run['stopped']}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
