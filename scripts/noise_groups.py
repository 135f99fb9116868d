#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_groups.py   input-referred noise at 1 kHz by device group
# ---------------------------------------------------------------------------
# Usage: python3 scripts/noise_groups.py --corner ss_bcs_3v6 --temp 85 [--view extracted]
# Writes doc/noise_groups.rst.

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

from zamlo.records import commit_name, heading, simple_table

CONFIG      = Path("sweeps/noise_groups.toml")
CORE_LAYOUT = "build/gds/core.gds"
OUT         = Path("build/signoff/noise-groups")
DOC         = Path("doc/noise_groups.rst")
PRINT_FILE  = "noise_groups.txt"
BLOCKS      = {"xb": "bias", "xc": "core", "xf": "follower", "xd": "divider"}
GROUP_ORDER = ["pair", "mirror", "divider", "tail", "second stage", "follower", "bias",
               "core, other"]

# a device's own total, not one of its parts (flicker, rgate, ...)
DEVICE_TOTAL = re.compile(r"^onoise_([nr]\.\S*\.(?:nsg13_hv_[pn]mos|nr\d+|r\d+|rfloat\d+|rsubstrate\d*)) = (\S+)$")
VALUE_LINE   = re.compile(r"^(\S+) = (\S+)$")


class GroupError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Noise print
# ---------------------------------------------------------------------------

def read_print(path: Path) -> tuple[dict, float, float]:
    """Device totals (V/rtHz at the output), output total and gain."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise GroupError(f"{path} can't be read ({error.strerror})") from None
    devices, totals = {}, {}
    for line in lines:
        line = line.strip()
        if not line:
            continue
        match = DEVICE_TOTAL.match(line)
        if match:
            devices[match[1]] = float(match[2])
            continue
        match = VALUE_LINE.match(line)
        if match and match[1] in ("onoise_spectrum", "inoise_spectrum", "frequency"):
            totals[match[1]] = float(match[2])
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in totals:
            raise GroupError(f"{path} has no {name}")
    if not devices:
        raise GroupError(f"{path} has no device contributions")
    if totals["inoise_spectrum"] <= 0 or totals["onoise_spectrum"] <= 0:
        raise GroupError(f"{path}: noise totals are not positive")

    # the parts must add up to the total, or a device was misread
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed / totals["onoise_spectrum"] - 1) > 1e-3:
        raise GroupError(f"{path}: the {len(devices)} devices add up to {summed:.4g} V/rtHz, "
                         f"not the total {totals['onoise_spectrum']:.4g}")
    gain = totals["onoise_spectrum"] / totals["inoise_spectrum"]
    return devices, totals["onoise_spectrum"], gain


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def read_subcircuits(path: Path) -> dict:
    """Instances of every subcircuit: {subckt: {instance: (nets, model)}}."""
    try:
        text = path.read_text()
    except OSError as error:
        raise GroupError(f"{path} can't be read ({error.strerror})") from None
    joined = re.sub(r"\n\+", " ", text)
    subcircuits, current = {}, None
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = subcircuits.setdefault(fields[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nets = [field for field in fields[1:] if "=" not in field]
            current[keyword] = ([net.lower() for net in nets[:-1]], nets[-1].lower())
    return subcircuits


def core_device(subcircuits: dict, path: list) -> tuple[list, str]:
    """Nets and model of the device that a path below the core names."""
    current = "core"
    for instance in path:
        entries = subcircuits.get(current, {})
        if instance not in entries:
            break
        nets, model = entries[instance]
        if model not in subcircuits:
            return nets, model
        current = model
    raise GroupError(f"no device of the core is named {'.'.join(path)}")


def core_group(nets: list, model: str) -> str:
    names = [re.sub(r"^x\d+_", "", net) for net in nets]
    if model.startswith("sg13_hv_") and len(names) >= 3:
        drain, gate, source = names[:3]
        if gate in ("inp", "inn"):
            return "pair"
        if gate == "d1":
            return "mirror"
        if gate == "vbp" and "tail" in (drain, source):
            return "tail"
        if gate in ("vbp", "o1"):
            return "second stage"
    if model == "rppd":
        return "second stage"
    return "core, other"


def group_of(name: str, subcircuits: dict) -> str:
    parts = name.lower().split(".")[1:]
    if parts[:2] != ["xdut", "xl"] or len(parts) < 4:
        raise GroupError(f"device {name} lies outside the channel")
    if parts[2] == "xd":
        return "divider"
    if parts[2] != "xo" or parts[3] not in BLOCKS:
        raise GroupError(f"device {name} lies in no block of the channel")
    block = BLOCKS[parts[3]]
    if block != "core":
        return block

    # the extraction's own resistors stand alone, not under an instance
    if len(parts) == 5 and re.match(r"r(float|substrate|tie)", parts[4]):
        return "core, other"
    return core_group(*core_device(subcircuits, parts[4:-1]))


def groups(devices: dict, gain: float, subcircuits: dict) -> dict:
    powers = {}
    for name, value in devices.items():
        group = group_of(name, subcircuits)
        powers[group] = powers.get(group, 0.0) + (value / gain) ** 2
    return {group: math.sqrt(power) for group, power in powers.items()}


# ---------------------------------------------------------------------------
# Run and record
# ---------------------------------------------------------------------------

def run_bench(corner: str, temp: float, view: str) -> Path:
    layout = CORE_LAYOUT if view == "extracted" else ""
    if view == "extracted" and not Path(CORE_LAYOUT).is_file():
        raise GroupError(f"{CORE_LAYOUT} does not exist; run make layout")
    command = ["signoff", "sim", str(CONFIG), "noise_groups", "--corner", corner,
               "--at", f"temp={temp:g}", "-D", f"view={view}", "-D", f"core_layout={layout}",
               "--out", str(OUT)]
    print("noise_groups:", " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode:
        raise GroupError(f"signoff sim exited with {result.returncode}")
    folders = sorted((OUT / "spec" / "noise_groups").glob(f"{corner}*"))
    if len(folders) != 1:
        raise GroupError(f"expected one run folder for {corner}, found {len(folders)}")
    return folders[0]


def record(corner: str, temp: float, view: str, table: dict, total: float,
           stamp: str, commit: str) -> str:
    rows = [[group, f"{table[group]:.2f}", f"{100 * table[group] ** 2 / total ** 2:.1f}"]
            for group in GROUP_ORDER if group in table]
    rows.append(["total", f"{total:.2f}", "100.0"])
    view_text = "the extracted core" if view == "extracted" else "the schematic"
    return "\n".join([
        ".. Generated by scripts/noise_groups.py (make noise-groups). Do not edit by hand.",
        "",
        heading("Noise contributions by group", "="),
        "",
        f"Made by ``make noise-groups`` on {stamp} at commit {commit}, on {view_text} with the "
        f"bias, follower and divider from their schematics, at grid point {corner} and {temp:g} C.",
        "",
        "The following table gives the input-referred noise density at 1 kHz of each group of "
        "devices, from one .noise run with every device's contribution, and its share of the "
        "noise power. The pair is the eight pair units, the mirror the four mirror units, the "
        "tail its PMOS, and the second stage M6, M7 and Rz.",
        "",
        simple_table(["Group", "nV/rtHz", "Share (%)"], rows),
        "",
    ])


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(description="Noise at 1 kHz by device group into doc/noise_groups.rst")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--view", choices=["schematic", "extracted"], default="extracted")
    args = parser.parse_args(argv)
    try:
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        commit = commit_name(DOC, GroupError)
        folder = run_bench(args.corner, args.temp, args.view)
        devices, output, gain = read_print(folder / PRINT_FILE)
        table = groups(devices, gain, read_subcircuits(folder / "cells.spice"))
        total = output / gain * 1e9
        table = {group: value * 1e9 for group, value in table.items()}
        DOC.write_text(record(args.corner, args.temp, args.view, table, total, stamp, commit))
    except GroupError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    for group in GROUP_ORDER:
        if group in table:
            print(f"  {group:<14} {table[group]:7.2f} nV/rtHz")
    print(f"  {'total':<14} {total:7.2f} nV/rtHz; {DOC} rewritten")
    return 0


if __name__ == "__main__":
    sys.exit(main())
