#!/usr/bin/env python3
# ------------------------------------------------------------
# gmid.py   gm/ID tables of the hv MOS devices
# ------------------------------------------------------------
"""Usage: python3 scripts/gmid.py --out build/gmid"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# ------------------------------------------------------------
# Settings
# ------------------------------------------------------------

MODELS     = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
POLARITY   = {"nmos": 1.0, "pmos": -1.0}
CORNERS    = ("tt", "ss", "ff")
TEMPS      = (-40, 27, 85)
LENGTHS    = (0.45, 0.6, 1.0, 2.0, 4.0, 8.0)
WIDTH      = 10.0
VDS_TABLE  = 0.9
VGS_START  = 0.2
VGS_STOP   = 2.5
VGS_STEP   = 0.01

FOLLOWER_CASES   = (("ss", -40), ("ss", 85), ("tt", 27))
FOLLOWER_LENGTHS = (0.45, 0.6, 1.0, 2.0)
FOLLOWER_VSB     = (0.0, 0.9, 1.4)
FOLLOWER_VDS     = 1.2
FOLLOWER_STOP    = 3.0
FOLLOWER_STEP    = 0.001
VTH_CURRENT      = 100e-9
DENSITIES        = (10.0, 30.0)

DENSITY_LENGTHS  = (1.0, 2.0, 4.0)
GMID_TARGETS     = (10.0, 15.0, 20.0)

NOISE_CASES      = (("tt", 27), ("ss", 85))
NOISE_LENGTHS    = (2.0, 4.0, 8.0)
NOISE_FREQS      = (1e3, 1e5)

TABLE_VECTORS    = ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol")
TABLE_COLUMNS    = "L_um,vgs,id_per_um,gm_id,gm_gds,vth,ft_hz"

LOG_FAILURE = re.compile(r"\berror\b|\bfatal\b|\baborted\b|too small", re.IGNORECASE)


class RunError(Exception):
    pass


def temp_tag(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def num(value):
    return f"{value:.6g}"


def inner(index, model):
    return f"@n.xm{index}.n{model}"


# ------------------------------------------------------------
# Kit and ngspice
# ------------------------------------------------------------

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {
        "lib": kit / "models" / "cornerMOShv.lib",
        "osdi": [kit / "osdi" / name for name in
                 ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")],
    }
    for path in [paths["lib"], *paths["osdi"]]:
        if not path.is_file():
            raise RunError(f"kit file missing: {path}")
    return paths


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in kit["osdi"]]
    return "\n".join(lines) + "\n"


def run_deck(job):
    folder = job["folder"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(job["init"])
    (folder / "deck.cir").write_text(job["deck"])

    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                                    stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=600)
        except subprocess.TimeoutExpired:
            raise RunError(f"{job['name']}: ngspice did not finish, see {log}")
    if result.returncode != 0:
        raise RunError(f"{job['name']}: ngspice exit {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if LOG_FAILURE.search(line):
            raise RunError(f"{job['name']}: '{line.strip()}' in {log}")
    return folder


def run_all(jobs, workers):
    errors = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(run_deck, job)) for job in jobs]
        for job, future in futures:
            try:
                future.result()
            except RunError as error:
                errors.append(str(error))
    if errors:
        raise RunError("\n".join(errors))


def read_wrdata(path, names, rows):
    if not path.is_file():
        raise RunError(f"no output {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RunError(f"empty output {path}")
    header = lines[0].split()
    if header[1:] != list(names):
        raise RunError(f"unexpected columns in {path}: {header}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != len(names) + 1:
                raise ValueError
            values.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}: unparsed line {number}")
    if len(values) != rows:
        raise RunError(f"{path}: expected {rows} rows, got {len(values)}")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: non-finite value")
    return data


def check_grid(path, scale, expected):
    if not np.allclose(scale, expected, rtol=0, atol=1e-6):
        raise RunError(f"{path}: sweep points differ from the expected grid")


# ------------------------------------------------------------
# Decks
# ------------------------------------------------------------

def table_job(kit, work, device, corner, temp):
    model = MODELS[device]
    sign = POLARITY[device]
    name = f"{device}_{corner}_{temp_tag(temp)}"
    vectors = [f"{inner(k, model)}[{v}]" for k in range(1, len(LENGTHS) + 1)
               for v in TABLE_VECTORS]

    lines = [f"* gm/ID sweep {name}",
             f".lib {kit['lib']} mos_{corner}",
             f".temp {temp}",
             "vg g 0 0"]
    for k, length in enumerate(LENGTHS, start=1):
        lines.append(f"vd{k} d{k} 0 {num(sign * VDS_TABLE)}")
        lines.append(f"xm{k} d{k} g 0 0 {model} w={num(WIDTH)}u l={num(length)}u ng=1 m=1")
    lines += [".control",
              "save " + " ".join(vectors),
              f"dc vg {num(sign * VGS_START)} {num(sign * VGS_STOP)} {num(sign * VGS_STEP)}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "wrdata sweep.dat " + " ".join(vectors),
              ".endc",
              ".end"]
    return {"name": name, "folder": work / name, "init": spiceinit(kit),
            "deck": "\n".join(lines) + "\n", "vectors": vectors,
            "device": device, "corner": corner, "temp": temp}


def follower_job(kit, work, corner, temp):
    model = MODELS["nmos"]
    name = f"follower_{corner}_{temp_tag(temp)}"
    vectors = [f"{inner(k, model)}[{v}]" for k in range(1, len(FOLLOWER_LENGTHS) + 1)
               for v in ("ids", "vth")]

    lines = [f"* follower threshold {name}",
             f".lib {kit['lib']} mos_{corner}",
             f".temp {temp}",
             "vs s 0 0",
             "vgs g s 0",
             f"vds d s {num(FOLLOWER_VDS)}"]
    for k, length in enumerate(FOLLOWER_LENGTHS, start=1):
        lines.append(f"xm{k} d g s 0 {model} w={num(WIDTH)}u l={num(length)}u ng=1 m=1")
    lines += [".control",
              "save " + " ".join(vectors),
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8"]
    for index, vsb in enumerate(FOLLOWER_VSB):
        lines += [f"alter vs dc = {num(vsb)}",
                  f"dc vgs 0 {num(FOLLOWER_STOP)} {num(FOLLOWER_STEP)}",
                  f"wrdata vsb{index}.dat " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return {"name": name, "folder": work / name, "init": spiceinit(kit),
            "deck": "\n".join(lines) + "\n", "vectors": vectors,
            "corner": corner, "temp": temp}


def noise_job(kit, work, corner, temp, length, target, vgs):
    model = MODELS["pmos"]
    name = f"noise_{corner}_{temp_tag(temp)}_l{num(length)}_g{num(target)}"
    vectors = [f"{inner(1, model)}[{v}]" for v in ("ids", "gm")]
    lines = [f"* pmos noise {name}",
             f".lib {kit['lib']} mos_{corner}",
             f".temp {temp}",
             f"vg g 0 dc {num(-vgs)} ac 1",
             f"vd dd 0 {num(-VDS_TABLE)}",
             "ld dd d 1e9",
             f"xm1 d g 0 0 {model} w={num(WIDTH)}u l={num(length)}u ng=1 m=1",
             # KLU breaks .noise in this ngspice, so the sparse solver is forced
             ".options sparse",
             ".control",
             "save all " + " ".join(vectors),
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=8",
             "op",
             "wrdata op.dat " + " ".join(vectors),
             f"noise v(d) vg dec 1 {num(NOISE_FREQS[0])} {num(NOISE_FREQS[1])}",
             "setplot noise1",
             "wrdata noise.dat inoise_spectrum",
             ".endc",
             ".end"]
    return {"name": name, "folder": work / name, "init": spiceinit(kit),
            "deck": "\n".join(lines) + "\n", "vectors": vectors,
            "corner": corner, "temp": temp, "length": length, "target": target,
            "vgs": vgs}


# ------------------------------------------------------------
# Results
# ------------------------------------------------------------

def table_result(job):
    path = job["folder"] / "sweep.dat"
    rows = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    data = read_wrdata(path, job["vectors"], rows)
    vgs = np.abs(data[:, 0])
    check_grid(path, vgs, VGS_START + VGS_STEP * np.arange(rows))

    count = len(TABLE_VECTORS)
    curves = {}
    for k, length in enumerate(LENGTHS):
        block = data[:, 1 + k * count: 1 + (k + 1) * count]
        ids, gm, gds, vth, cgg, cgsol, cgdol = block.T
        cgate = cgg + cgsol + cgdol
        for label, values in (("ids", ids), ("gm", gm), ("gds", gds), ("cgate", cgate)):
            if np.any(values <= 0):
                raise RunError(f"{path}: {label} not positive at L = {num(length)} um")
        curves[length] = {
            "vgs":       vgs,
            "id_per_um": ids / WIDTH,
            "gm_id":     gm / ids,
            "gm_gds":    gm / gds,
            "vth":       vth,
            "ft_hz":     gm / (2 * math.pi * cgate),
        }
    return curves


def write_table(path, curves):
    lines = [TABLE_COLUMNS]
    for length in LENGTHS:
        curve = curves[length]
        for k in range(len(curve["vgs"])):
            lines.append(",".join([
                num(length),
                f"{curve['vgs'][k]:.3f}",
                f"{curve['id_per_um'][k]:.6e}",
                f"{curve['gm_id'][k]:.5f}",
                f"{curve['gm_gds'][k]:.5g}",
                f"{curve['vth'][k]:.5f}",
                f"{curve['ft_hz'][k]:.5e}",
            ]))
    path.write_text("\n".join(lines) + "\n")


def rising_crossing(x, y, target, label):
    above = np.nonzero(y >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise RunError(f"{label}: {target:g} not crossed inside the sweep")
    k = above[0]
    if y[k - 1] <= 0:
        raise RunError(f"{label}: no positive current below the crossing")
    fraction = (math.log(target) - math.log(y[k - 1])) / (math.log(y[k]) - math.log(y[k - 1]))
    return k, fraction, x[k - 1] + fraction * (x[k] - x[k - 1])


def falling_gmid(curve, target, label):
    gm_id = curve["gm_id"]
    peak = int(np.argmax(gm_id))
    below = np.nonzero(gm_id[peak:] <= target)[0]
    if gm_id[peak] < target or len(below) == 0:
        raise RunError(f"{label}: gm/ID {target:g} not reached inside the sweep")
    k = peak + below[0]
    fraction = (gm_id[k - 1] - target) / (gm_id[k - 1] - gm_id[k])
    density = math.exp(math.log(curve["id_per_um"][k - 1]) + fraction *
                       (math.log(curve["id_per_um"][k]) - math.log(curve["id_per_um"][k - 1])))
    vgs = curve["vgs"][k - 1] + fraction * (curve["vgs"][k] - curve["vgs"][k - 1])
    return vgs, density


def follower_result(job):
    rows = int(round(FOLLOWER_STOP / FOLLOWER_STEP)) + 1
    result = {}
    for index, vsb in enumerate(FOLLOWER_VSB):
        path = job["folder"] / f"vsb{index}.dat"
        data = read_wrdata(path, job["vectors"], rows)
        vgs = data[:, 0]
        check_grid(path, vgs, FOLLOWER_STEP * np.arange(rows))
        for k, length in enumerate(FOLLOWER_LENGTHS):
            ids = data[:, 1 + 2 * k]
            vth = data[:, 2 + 2 * k]
            label = f"{job['name']} L = {num(length)} um VSB = {num(vsb)} V"

            entry = result.setdefault(length, {})
            target = VTH_CURRENT * WIDTH / length
            point, fraction, vgs_cc = rising_crossing(vgs, ids, target, label)
            entry[("vth_cc", vsb)] = vgs_cc
            entry[("vth_psp", vsb)] = vth[point - 1] + fraction * (vth[point] - vth[point - 1])

            if vsb == FOLLOWER_VSB[-1]:
                for density in DENSITIES:
                    current = density * 1e-6 * WIDTH
                    entry[("vgs", density)] = rising_crossing(vgs, ids, current, label)[2]
    return result


def noise_result(job):
    op = read_wrdata(job["folder"] / "op.dat", job["vectors"], 1)
    ids, gm = op[0, 1], op[0, 2]
    if ids <= 0 or gm <= 0:
        raise RunError(f"{job['name']}: operating point not in conduction")
    path = job["folder"] / "noise.dat"
    spectrum = read_wrdata(path, ["inoise_spectrum"], 3)
    density = {}
    for freq in NOISE_FREQS:
        match = np.nonzero(np.isclose(spectrum[:, 0], freq, rtol=1e-6))[0]
        if len(match) != 1:
            raise RunError(f"{path}: no point at {freq:g} Hz")
        density[freq] = spectrum[match[0], 1]
    return {"id_per_um": ids / WIDTH, "gm_id": gm / ids, "density": density}


# ------------------------------------------------------------
# Summary
# ------------------------------------------------------------

def table_text(title, header, rows):
    cells = [header] + rows
    widths = [max(len(row[c]) for row in cells) for c in range(len(header))]
    lines = [title]
    for row in cells:
        lines.append("  ".join(cell.rjust(widths[c]) for c, cell in enumerate(row)).rstrip())
    return "\n".join(lines)


def summary_text(kit, tables, followers, noise):
    blocks = []

    blocks.append("\n".join([
        "gm/ID tables of sg13_hv_nmos and sg13_hv_pmos",
        "",
        f"Every value was simulated by ngspice in batch mode with {kit['lib']}",
        "(PSP 103.6 through OSDI), one device per length, W = 10 um, ng = 1.",
        "The tables sweep |VGS| from 0.2 V to 2.5 V in 10 mV steps at |VDS| = 0.9 V",
        "and VSB = 0. Currents are PSP's channel current ids, and vth is PSP's own",
        "vth output at each bias. The pmos columns hold magnitudes.",
        "ft_hz is gm / (2 pi (cgg + cgsol + cgdol)), which is PSP's fug.",
        "Junction capacitance is left out of ft.",
    ]))

    rows = []
    for device in MODELS:
        for corner in CORNERS:
            row = [device, corner]
            for temp in TEMPS:
                row.append(f"{tables[(device, corner, temp)][1.0]['gm_id'][0]:.1f}")
            rows.append(row)
    blocks.append(table_text(
        "gm/ID at |VGS| = 0.2 V, L = 1 um (1/V)",
        ["device", "corner"] + [f"{t} C" for t in TEMPS], rows))

    rows = []
    for device in MODELS:
        for length in DENSITY_LENGTHS:
            curve = tables[(device, "tt", 27)][length]
            row = [device, num(length)]
            for target in GMID_TARGETS:
                label = f"{device} tt 27 C L = {num(length)} um"
                row.append(f"{falling_gmid(curve, target, label)[1] * 1e6:.4g}")
            rows.append(row)
    blocks.append(table_text(
        "Current density at gm/ID targets, tt, 27 C, |VDS| = 0.9 V (uA/um)",
        ["device", "L_um"] + [f"gm/ID {num(t)}" for t in GMID_TARGETS], rows))

    rows = []
    for corner, temp in FOLLOWER_CASES:
        for length in FOLLOWER_LENGTHS:
            entry = followers[(corner, temp)][length]
            row = [corner, str(temp), num(length)]
            row += [f"{entry[('vth_cc', vsb)]:.3f}" for vsb in FOLLOWER_VSB]
            row += [f"{entry[('vth_psp', vsb)]:.3f}" for vsb in FOLLOWER_VSB]
            rows.append(row)
    header = ["corner", "temp_C", "L_um"]
    header += [f"cc VSB {num(v)}" for v in FOLLOWER_VSB]
    header += [f"psp VSB {num(v)}" for v in FOLLOWER_VSB]
    blocks.append(table_text(
        "Follower nmos threshold (V), cc at ID = 100 nA * W/L, psp at that point, "
        "VDS = 1.2 V, bulk at 0 V", header, rows))

    rows = []
    for corner, temp in FOLLOWER_CASES:
        for length in FOLLOWER_LENGTHS:
            entry = followers[(corner, temp)][length]
            row = [corner, str(temp), num(length)]
            row += [f"{entry[('vgs', d)]:.3f}" for d in DENSITIES]
            rows.append(row)
    blocks.append(table_text(
        "Follower nmos VGS (V) for a current density, VSB = 1.4 V, VDS = 1.2 V, bulk at 0 V",
        ["corner", "temp_C", "L_um"] + [f"{num(d)} uA/um" for d in DENSITIES], rows))

    rows = []
    for (corner, temp, length, target), point in noise.items():
        rows.append([corner, str(temp), num(length), num(target),
                     f"{point['vgs']:.3f}", f"{point['id_per_um'] * 1e6:.4g}",
                     f"{point['gm_id']:.2f}",
                     f"{point['density'][NOISE_FREQS[0]] * 1e9:.1f}",
                     f"{point['density'][NOISE_FREQS[1]] * 1e9:.2f}"])
    blocks.append(table_text(
        "pmos input-referred noise from .noise, W = 10 um, |VDS| = 0.9 V, "
        "VSB = 0 (nV/rtHz)",
        ["corner", "temp_C", "L_um", "target", "|VGS|", "uA/um", "gm/ID",
         "1 kHz", "100 kHz"], rows))

    blocks.append("\n".join([
        "The noise bench is a common source whose gate is driven by an ideal source",
        "and whose drain is held at -0.9 V through a 1 GH inductor, so only the",
        "device makes noise. |VGS| is interpolated from the pmos table of the same",
        "corner, and gm/ID is the value at the simulated operating point.",
        "PSP's sqrtsff output is not used, because it scales sfl as 1/f while the",
        "pmos card sets efo = 1.152, and it overstates the pmos flicker noise at",
        "1 kHz by about 1.7 times.",
    ]))
    return "\n\n".join(blocks) + "\n"


# ------------------------------------------------------------
# Main
# ------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    out = args.out
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    stale = [out / "summary.txt"] + [
        out / f"{d}_{c}_{temp_tag(t)}.csv" for d in MODELS for c in CORNERS for t in TEMPS]
    for path in stale:
        path.unlink(missing_ok=True)

    kit = kit_paths()

    # sweeps and follower
    table_jobs = [table_job(kit, work.resolve(), d, c, t)
                  for d in MODELS for c in CORNERS for t in TEMPS]
    follower_jobs = [follower_job(kit, work.resolve(), c, t) for c, t in FOLLOWER_CASES]
    run_all(table_jobs + follower_jobs, args.jobs)

    tables = {(j["device"], j["corner"], j["temp"]): table_result(j) for j in table_jobs}
    followers = {(j["corner"], j["temp"]): follower_result(j) for j in follower_jobs}

    # pmos noise at gm/ID targets
    noise_jobs = []
    for corner, temp in NOISE_CASES:
        for length in NOISE_LENGTHS:
            curve = tables[("pmos", corner, temp)][length]
            for target in GMID_TARGETS:
                label = f"pmos {corner} {temp} C L = {num(length)} um"
                vgs = falling_gmid(curve, target, label)[0]
                noise_jobs.append(noise_job(kit, work.resolve(), corner, temp,
                                            length, target, vgs))
    run_all(noise_jobs, args.jobs)

    noise = {}
    for job in noise_jobs:
        point = noise_result(job)
        point["vgs"] = job["vgs"]
        noise[(job["corner"], job["temp"], job["length"], job["target"])] = point

    # outputs
    summary = summary_text(kit, tables, followers, noise)
    for (device, corner, temp), curves in tables.items():
        write_table(out / f"{device}_{corner}_{temp_tag(temp)}.csv", curves)
    (out / "summary.txt").write_text(summary)
    print(summary, end="")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
