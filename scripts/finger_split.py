#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# finger_split.py   core netlist with pair and mirror fingers split
# ---------------------------------------------------------------------------
# Usage: python3 scripts/finger_split.py [--core build/cells/core.spice] [--out build/fingers/core.spice]

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORE    = Path("build/cells/core.spice")
VARIANT = Path("build/fingers/core.spice")

# the pair by its gates, the mirror by its diode node
SUBCIRCUIT  = "stage1"
GROUPS      = {"inp": "pair", "inn": "pair", "d1": "mirror"}
MODELS      = {"sg13_hv_pmos", "sg13_hv_nmos"}
SUBCIRCUITS = {"stage1", "stage2"}

SIZE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class SplitError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    def group(self, subcircuit: str, every: bool = False) -> str | None:
        if self.model not in MODELS:
            return None
        if subcircuit == SUBCIRCUIT and self.nets[1] in GROUPS:
            return GROUPS[self.nets[1]]
        return "other" if every else None

    @property
    def width(self) -> float:
        return size(self.params["w"])

    @property
    def fingers(self) -> int:
        return int(self.params.get("ng", "1"))


def size(text: str) -> float:
    match = SIZE.fullmatch(text)
    if not match:
        raise SplitError(f"the size {text!r} is not read")
    return float(match[1]) * SCALE[match[2].lower()]


def microns(value: float) -> str:
    return f"{value * 1e6:.10g}u"


def is_mos(line: str) -> bool:
    words = line.split()
    return bool(words) and words[0][:1].lower() == "x" and [word for word in words if "=" not in word][-1] in MODELS


def parse_device(line: str) -> Device:
    words = line.split()
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6:
        raise SplitError(f"{words[0]}: expected four nets and a model, got {' '.join(plain[1:])}")
    return Device(plain[0], plain[1:5], plain[5], params)


def subcircuit_lines(text: str):
    """Each line of a netlist with its keyword and the subcircuit that holds it."""
    inside = None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1].lower()
        elif keyword.startswith(".ends"):
            inside = None
        yield line, keyword, inside


def device_line(device: Device) -> str:
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return " ".join([device.name, *device.nets, device.model, params])


# ---------------------------------------------------------------------------
# Split
# ---------------------------------------------------------------------------

def split(text: str, every: bool = False) -> tuple[str, dict]:
    """The netlist with every pair and mirror finger an instance of its own, and the split devices by group.

    With every, the other MOS of the core (tail, second stage) are split too.
    """
    out, groups = [], {}
    for line, keyword, inside in subcircuit_lines(text):
        if keyword.startswith("+") and inside in SUBCIRCUITS:
            raise SplitError(f"{inside} has a continued line, which is not split: {line!r}")

        if inside not in SUBCIRCUITS or not is_mos(line):
            out.append(line)
            continue
        device = parse_device(line)
        group = device.group(inside, every)
        if group is None:
            out.append(line)
            continue
        if device.params.get("m", "1") != "1":
            raise SplitError(f"{device.name} has m={device.params['m']}, whose copies share one draw")
        if device.fingers < 1:
            raise SplitError(f"{device.name} has ng={device.fingers}")

        groups.setdefault(group, []).append(device.name)
        for finger in range(1, device.fingers + 1):
            params = dict(device.params, w=microns(device.width / device.fingers), ng="1")
            name = device.name if device.fingers == 1 else f"{device.name}_{finger}"
            out.append(device_line(Device(name, device.nets, device.model, params)))

    if missing := sorted(set(GROUPS.values()) - set(groups)):
        raise SplitError(f"{SUBCIRCUIT} has no {' or '.join(missing)} (gates on {', '.join(GROUPS)})")
    return "\n".join(out) + "\n", groups


def count(text: str, every: bool = False) -> dict:
    """{group: (instances, fingers, total width)} of the core's MOS."""
    totals = {}
    for line, _, inside in subcircuit_lines(text):
        if inside in SUBCIRCUITS and is_mos(line):
            device = parse_device(line)
            if group := device.group(inside, every):
                instances, fingers, width = totals.get(group, (0, 0, 0.0))
                totals[group] = (instances + 1, fingers + device.fingers, width + device.width)
    return totals


def write_variant(core: Path = CORE, out: Path = VARIANT, every: bool = False) -> dict:
    try:
        text = core.read_text()
    except OSError as error:
        raise SplitError(f"{core} can't be read ({error.strerror}); run make cells") from None
    body, groups = split(text, every)
    names = ", ".join(f"{group} {' '.join(names)}" for group, names in groups.items())
    header = [f"* generated by scripts/finger_split.py from {core}",
              f"* every finger an instance of its own: {names}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(header) + "\n" + body)
    return groups


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(description="Core netlist with pair and mirror fingers as instances of their own")
    parser.add_argument("--core", type=Path, default=CORE)
    parser.add_argument("--out", type=Path, default=VARIANT)
    parser.add_argument("--every", action="store_true", help="split the tail and the second stage too")
    args = parser.parse_args(argv)
    try:
        write_variant(args.core, args.out, args.every)
        before, after = count(args.core.read_text(), args.every), count(args.out.read_text(), args.every)
    except SplitError as error:
        print(f"finger_split: {error}", file=sys.stderr)
        return 1
    for group in sorted(before):
        (units, fingers, width), (split_units, _, split_width) = before[group], after[group]
        print(f"finger_split: {group}: {units} instances of {fingers} fingers in all -> "
              f"{split_units} instances, {microns(width)} -> {microns(split_width)} of width")
    print(f"finger_split: {args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
