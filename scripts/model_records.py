#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_records.py   model-only noise spectrum and 1 kHz THD records
# ---------------------------------------------------------------------------
# Usage: python3 scripts/model_records.py noise|thd1k

import csv
import datetime
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from zamlo.model_runs import (NOISE_FIT_HZ, NOISE_POINTS_HZ, ROOT, BenchError, load_result,
                              model_deck, run_ngspice)
from zamlo.post import run
from zamlo.rawfile import read_plot
from zamlo.records import commit_name, simple_table
from zamlo.signals import thd_dbc

CONFIG      = "signoff/zamlo.toml"
LIMITS      = "signoff/zamlo.limits.toml"
OUT         = ROOT / "build" / "model"
SIGNOFF_OUT = OUT / "signoff"
DOC         = ROOT / "doc" / "model_records.rst"
RECORDS     = {"noise": "make model-noise", "thd1k": "make model-thd1k"}

SPECTRUM       = "dec 10 1 10meg"
SPECTRUM_TABLE = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7]
THD1K_FREQ     = 1e3
THD1K_GATE_DB  = 3.0
# The loop gain at 1 kHz puts the model's harmonics far below those at
# 100 kHz, so this run is held to a tighter tolerance than the benches.
THD1K_OPTIONS  = ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"


def corners() -> list[str]:
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    return [corner["name"] for corner in limits["corner"]]


def commit() -> str:
    return commit_name(DOC.relative_to(ROOT), BenchError, ROOT)



# ---------------------------------------------------------------------------
# Model bench at every corner
# ---------------------------------------------------------------------------

def bench_runs(names: list[str]) -> dict[str, dict | str]:
    """Result of the model bench at each corner, or the reason it has none."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(names),
               "--out", str(SIGNOFF_OUT.relative_to(ROOT)), "-j", "1"]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(completed.stdout, end="")

    # the model-only decks load the kit's device libraries as the bench did
    init = SIGNOFF_OUT / "spice"
    if not (init / ".spiceinit").is_file():
        raise BenchError(f"signoff sim left no {init / '.spiceinit'}: {completed.stderr.strip()}")
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    results = {}
    for name in names:
        folder = SIGNOFF_OUT / "spec" / "model" / name
        try:
            results[name] = dict(load_result(folder), folder=str(folder))
        except (BenchError, ValueError, KeyError) as error:
            log = folder / "command.log"
            reason = log.read_text().strip().splitlines()[-1] if log.is_file() else str(error)
            results[name] = f"model bench failed: {reason}"
    return results


def _paths(result: dict) -> tuple[Path, Path, Path]:
    folder = Path(result["folder"])
    return folder, folder / "header.spice", folder / "cells.spice"


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def noise_record(name: str, result: dict) -> list[dict]:
    folder, header, netlist = _paths(result)
    analyses = f"""noise v(out) vsrc {SPECTRUM}
setplot previous
write record_noise.raw inoise_spectrum"""
    run_ngspice(folder, "record_noise", model_deck(header, netlist, result["parameters"],
                                                   analyses, ""))
    plot = read_plot(folder / "record_noise.raw", "noise")
    transistor = dict(zip(NOISE_POINTS_HZ, result["transistor"]["noise_v"]))
    rows = []
    for freq, density in zip(plot["frequency"].real, plot["inoise_spectrum"].real):
        match = [point for point in NOISE_FIT_HZ if abs(freq / point - 1) < 1e-6]
        rows.append({"corner": name, "frequency_hz": f"{freq:.6g}",
                     "model_nv": f"{density * 1e9:.4f}",
                     "transistor_nv": f"{transistor[match[0]] * 1e9:.4f}" if match else "",
                     "status": "ok"})
    return rows


def thd1k_record(name: str, result: dict) -> list[dict]:
    model_100k = result["model"]["thd_dbc"]
    transistor_100k = result["transistor"]["thd_dbc"]
    row = {"corner": name, "model_thd_100k_dbc": f"{model_100k:.2f}",
           "transistor_thd_100k_dbc": f"{transistor_100k:.2f}",
           "difference_db": f"{model_100k - transistor_100k:+.2f}", "model_thd_1k_dbc": ""}
    if abs(model_100k - transistor_100k) > THD1K_GATE_DB:
        row["status"] = (f"not recorded: the model's THD at 100 kHz lies more than "
                         f"{THD1K_GATE_DB:g} dB from the transistors'")
        return [row]

    folder, header, netlist = _paths(result)
    period = 1 / THD1K_FREQ
    analyses = f"""save v(out) v(vcm)
tran {period / 2000:g} {7 * period:g} 0 {period / 2000:g}
write record_thd1k.raw v(out) v(vcm)"""
    deck = model_deck(header, netlist, result["parameters"], analyses,
                      f"sin(0 50m {THD1K_FREQ:g})")
    deck = deck.replace(".options method=gear reltol=1e-4", THD1K_OPTIONS)
    run_ngspice(folder, "record_thd1k", deck)
    plot = read_plot(folder / "record_thd1k.raw", "tran")
    value = thd_dbc(plot["time"], plot["v(out)"] - plot["v(vcm)"], THD1K_FREQ,
                    harmonics=5, periods=5)
    row["model_thd_1k_dbc"] = f"{value:.2f}"
    row["status"] = "ok"
    return [row]


RECORD_COLUMNS = {
    "noise": ["corner", "frequency_hz", "model_nv", "transistor_nv", "status"],
    "thd1k": ["corner", "model_thd_100k_dbc", "transistor_thd_100k_dbc", "difference_db",
              "model_thd_1k_dbc", "status"],
}
RECORD_FUNCTIONS = {"noise": noise_record, "thd1k": thd1k_record}


def failure_row(record: str, name: str, reason: str) -> dict:
    row = {column: "" for column in RECORD_COLUMNS[record]}
    row.update(corner=name, status=reason)
    return row


def write_csv(record: str, rows: list[dict]) -> Path:
    path = OUT / f"{record}.csv"
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=RECORD_COLUMNS[record])
        writer.writeheader()
        writer.writerows(rows)
    return path


# ---------------------------------------------------------------------------
# Datasheet fragment
# ---------------------------------------------------------------------------

def _read_csv(record: str) -> list[dict] | None:
    path = OUT / f"{record}.csv"
    if not path.is_file():
        return None
    with path.open(newline="") as stream:
        return list(csv.DictReader(stream))


def _frequency(freq: float) -> str:
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if freq >= scale:
            return f"{freq / scale:g} {unit}"
    return f"{freq:g} Hz"


def _density(text: str) -> str:
    return f"{float(text):.4g}" if text else ""


def _noise_section(rows: list[dict], names: list[str]) -> list[str]:
    lines = ["The following table gives the input-referred noise density of the channel "
             "in nV/rtHz, the model's with the kit's divider beside the transistors' own "
             "points. The model's white level, flicker level and exponent are fitted at "
             "10 Hz, 1 kHz and 100 kHz.", ""]
    header = ["Frequency"] + [f"{name} model" for name in names] + [
        f"{name} transistors" for name in names]
    table = []
    for freq in SPECTRUM_TABLE:
        model_cells, transistor_cells = [], []
        for name in names:
            match = [row for row in rows if row["corner"] == name and row["frequency_hz"]
                     and abs(float(row["frequency_hz"]) / freq - 1) < 1e-6]
            model_cells.append(_density(match[0]["model_nv"]) if match else "failed")
            transistor_cells.append(_density(match[0]["transistor_nv"]) if match else "failed")
        table.append([_frequency(freq)] + model_cells + [cell or "-" for cell in transistor_cells])
    lines += simple_table(header, table).splitlines()
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        lines += ["", f"At {row['corner']} the record {row['status']}."]
    return lines


def _thd_section(rows: list[dict]) -> list[str]:
    lines = ["The following table gives the model's THD at 1 kHz for a 1 Vpp output into "
             "the rated load. It is recorded only where the model's THD at 100 kHz lies "
             f"within {THD1K_GATE_DB:g} dB of the transistors' at the same corner, and that "
             "comparison is given beside it.", ""]
    header = ["Corner", "Model 100 kHz (dBc)", "Transistors 100 kHz (dBc)",
              "Difference (dB)", "Model 1 kHz (dBc)", "Status"]
    table = [[row["corner"], row["model_thd_100k_dbc"] or "-",
              row["transistor_thd_100k_dbc"] or "-", row["difference_db"] or "-",
              row["model_thd_1k_dbc"] or "-", row["status"]] for row in rows]
    return lines + simple_table(header, table).splitlines()


def write_doc(names: list[str]) -> None:
    title = "Model-only records"
    lines = [".. Generated by scripts/model_records.py (make model-noise, make model-thd1k).",
             "   Do not edit by hand.", "", title, "=" * len(title), "",
             "Every figure below comes from the Verilog-A model with its parameters fitted "
             "by the model bench on the extracted core, at the corner named and at that "
             "corner's own supply and temperature. The transistor figures beside them come "
             "from the same model bench run.", ""]
    sections = {"noise": ("1 Noise spectrum, 1 Hz to 10 MHz", _noise_section),
                "thd1k": ("2 THD at 1 kHz", _thd_section)}
    for record, (heading, writer) in sections.items():
        lines += [heading, "-" * len(heading), ""]
        meta_path = OUT / f"{record}.json"
        rows = _read_csv(record)
        if rows is None or not meta_path.is_file():
            lines += [f"This record has not been run. It is made by ``{RECORDS[record]}``.", ""]
            continue
        meta = json.loads(meta_path.read_text())
        lines += [f"Made by ``{meta['target']}`` on {meta['date']} at commit {meta['commit']}.",
                  ""]
        lines += (writer(rows, names) if record == "noise" else writer(rows)) + [""]
    DOC.write_text("\n".join(lines))


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main() -> None:
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        raise BenchError(f"usage: model_records.py {'|'.join(RECORDS)}")
    record = sys.argv[1]
    OUT.mkdir(parents=True, exist_ok=True)
    names = corners()
    results = bench_runs(names)

    rows, failures = [], []
    for name in names:
        result = results[name]
        try:
            if isinstance(result, str):
                raise BenchError(result)
            rows += RECORD_FUNCTIONS[record](name, result)
        except (BenchError, ValueError) as error:
            failures.append(f"{name}: {error}")
            rows.append(failure_row(record, name, f"failed: {error}"))

    path = write_csv(record, rows)
    meta = {"target": RECORDS[record],
            "date": datetime.date.today().isoformat(), "commit": commit()}
    (OUT / f"{record}.json").write_text(json.dumps(meta, indent=2) + "\n")
    write_doc(names)
    print(f"model_records: {record} written to {path} and {DOC}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    run(main, "model_records")
