# ---------------------------------------------------------------------------
# core.py   drawn core from the kit's PCells
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "build/xschem/stage1.spice", ROOT / "build/xschem/stage2.spice"]

if "PDK_ROOT" not in os.environ:
    sys.exit("core.py: PDK_ROOT is not set")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),
    "Via2":      (29, 0),  "Metal3":    (30, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0), "NWell":     (31, 0),
    "ThickGateOx": (44, 0), "pSD":       (14, 0),
}
GRID   = 0.005
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = {"Cont": (0.16, 0.20), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22),
          "Via3": (0.19, 0.22), "Via4": (0.19, 0.22), "TopVia1": (0.42, 0.42)}

PCELLS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV",
          "cap_cmim": "cmim", "rppd": "rppd"}
WELL_NET = {"sg13_hv_pmos": "vdd", "sg13_hv_nmos": "vss"}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Placement only: every size and net comes from the netlisted schematic.
# DUMMY stands for a two-finger copy of its neighbour's finger.

DUMMY = None


@dataclass
class Row:
    name: str
    devices: list
    x: float                  # left end; None follows the row before
    gate: str                 # side of the gate strip, "top" or "bottom"
    ties: tuple = ()          # ring sides that the well net's lane reaches
    tap_offset: float = 0.0   # gate tap, from the device's centre
    placed: list = field(default_factory=list)


ROWS = [
    Row("second", ["M7"], 68.5, "top", ("left",)),
    Row("mirror", [DUMMY, "MC1", "MD1", "MD2", "MC2", DUMMY], None, "top",
        ("left", "right"), -3.0),
    Row("pair_lower", [DUMMY, "MB3", "MA3", "MA4", "MB4", DUMMY], 0.0, "top",
        tap_offset=4.0),
    Row("pair_upper", [DUMMY, "MA1", "MB1", "MB2", "MA2", DUMMY], 0.0, "bottom",
        tap_offset=-4.0),
    Row("load", ["M6", "MT"], 15.0, "top", ("left", "right")),
]

# lanes over the active, from the gate side outwards
LANE_ORDER = ["o1", "d1", "o2", "tail", "vdd", "vss"]
BUS_ORDER  = ["inp", "inn", "vbp", "d1", "o1"]

DEVICE_GAP = 1.0
RING_GAP   = 1.5
PORT_X     = -5.0
O2_X       = 64.25
RZ_X       = 61.4
CAP_RIGHT  = 60.0
TRUNK_W    = 1.5

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def microns(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munp]?)", text.lower())
    if not match:
        sys.exit(f"core.py: the size {text!r} is not read")
    return float(match.group(1)) * SCALE[match.group(2)]


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int = 1
    bends: int = 0


TERMINALS = {"sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "cap_cmim": 2, "rppd": 3}


def read_devices(paths):
    devices = {}
    for path in paths:
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            if not line.strip() or line[0] in "*.":
                continue
            fields = line.split()
            if fields[0][0] not in "Xx":
                sys.exit(f"core.py: {path.name}: {fields[0]} is no kit device and is not drawn")
            params = dict(item.split("=", 1) for item in fields if "=" in item)
            plain = [item for item in fields[1:] if "=" not in item]
            name, model = fields[0][1:], plain[-1]
            if model not in PCELLS or len(plain) - 1 != TERMINALS[model]:
                sys.exit(f"core.py: {fields[0]} ({model}) is not drawn")
            if int(params.get("m", "1")) != 1:
                sys.exit(f"core.py: {fields[0]} has m={params['m']}, which is not drawn")
            if name in devices:
                sys.exit(f"core.py: {fields[0]} is listed twice")
            devices[name] = Device(name, model, plain[:-1], microns(params["w"]),
                                   microns(params["l"]), int(params.get("ng", "1")),
                                   int(params.get("b", "0")))
    return devices


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))


def cuts(layer, x1, y1, x2, y2):
    size, space = CUTS[layer]
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if columns > 3 and rows > 3 and layer.startswith("Via"):
        # arrays over 3 x 3 need the wider space (V1.b1, Vn.b1)
        pitch = size + 0.29
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in {x1:.2f},{y1:.2f} {x2:.2f},{y2:.2f}")
    x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    for metal in METALS[low - 1:high]:
        box(metal, x1, y1, x2, y2)
    for level in range(low, high):
        cuts(f"Via{level}", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


def cell_boxes(cell, layer):
    found = []
    shapes = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda item: item.left)


def um(value):
    return f"{value:.4g}u"


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

@dataclass
class Placed:
    device: Device
    dummy: bool
    y: float
    columns: list     # Metal1 source and drain columns, absolute
    fingers: list     # GatPoly fingers, absolute
    height: float

    @property
    def left(self):
        return self.columns[0].left - 0.07

    @property
    def right(self):
        return self.columns[-1].right + 0.07

    @property
    def centre(self):
        return (self.left + self.right) / 2

    def column_net(self, index):
        if self.dummy:
            return WELL_NET[self.device.model]
        drain, _, source, _ = self.device.nets
        return source if index % 2 == 0 else drain


def place_mos(device, dummy, x, y):
    cell = pcell(PCELLS[device.model], {"w": um(device.w), "l": um(device.l),
                                        "ng": device.ng}, x, y)
    shift = db.DTrans(x, y)
    columns = [item.transformed(shift) for item in cell_boxes(cell, "Metal1")]
    fingers = [item.transformed(shift) for item in cell_boxes(cell, "GatPoly")]
    return Placed(device, dummy, y, columns, fingers, columns[0].height())


def gate_strip(placed, side):
    # gates joined by a poly bar past the active, contacted along its length
    sign = 1 if side == "top" else -1
    edge = placed.y + placed.height if side == "top" else placed.y

    def level(offset):
        return edge + sign * offset

    left, right = placed.fingers[0].left, placed.fingers[-1].right
    box("GatPoly", left, level(0.18), right, level(0.48))
    cuts("Cont", left + 0.1, min(level(0.25), level(0.41)),
         right - 0.1, max(level(0.25), level(0.41)))
    box("Metal1", left, level(0.2), right, level(0.46))
    if placed.dummy:
        box("Metal1", placed.left, level(0.2), placed.right, level(0.46))
        for column in placed.columns:
            box("Metal1", column.left, level(0), column.right, level(0.3))
    return min(level(0.2), level(0.46)), max(level(0.2), level(0.46))


def lane_bands(height, count, side):
    size = (height - 0.5 - 0.5 * (count - 1)) / count
    bands = []
    for index in range(count):
        low = 0.25 + index * (size + 0.5)
        bands.append((low, low + size) if side == "bottom" else
                     (height - low - size, height - low))
    return bands


# ---------------------------------------------------------------------------
# Tracks and trunks
# ---------------------------------------------------------------------------
# Metal2 runs along x (lanes over the active, buses between rows), Metal3
# along y (trunks). A trunk drops Via2 on every Metal2 track of its own net.

@dataclass
class Track:
    net: str
    y1: float
    y2: float
    x1: float
    x2: float
    ring_sides: tuple = ()

    def reach(self, x1, x2):
        self.x1, self.x2 = min(self.x1, x1), max(self.x2, x2)


tracks = []
pins = {}          # Metal3 pads that a trunk of the net must reach
taps = []          # gate taps: net, x, strip, channel
dummy_ties = []    # dummies with no lane of their well's net: net, side, strip, placed


def draw_row(row, devices, y, channel):
    x = row.x
    for index, name in enumerate(row.devices):
        if name and devices[name].model not in WELL_NET:
            sys.exit(f"core.py: {name} ({devices[name].model}) is placed in a transistor row")
        if name:
            device = devices[name]
        else:
            twin = devices[row.devices[1] if index == 0 else row.devices[index - 1]]
            device = Device(f"{row.name}_dummy{index}", twin.model, [],
                            2 * twin.w / twin.ng, twin.l, 2)
        placed = place_mos(device, name is None, x, y)
        row.placed.append(placed)
        x = placed.right + DEVICE_GAP

    matched = [placed.device for placed in row.placed if not placed.dummy]
    well = WELL_NET[matched[0].model]
    for device in matched:
        if WELL_NET.get(device.model) != well or device.nets[3] != well:
            sys.exit(f"core.py: {device.name} ({device.model}, bulk {device.nets[3]}) "
                     f"does not fit the {well} row {row.name}")

    # lanes, one for each source and drain net of the row
    nets = {net for device in matched for net in (device.nets[0], device.nets[2])}
    nets = sorted(nets, key=lambda net: (LANE_ORDER + [net]).index(net))
    lanes = {}
    for net, (low, high) in zip(nets, lane_bands(row.placed[0].height, len(nets), row.gate)):
        lanes[net] = Track(net, y + low, y + high, 1e9, -1e9,
                           row.ties if net == well else ())
        tracks.append(lanes[net])

    for placed in row.placed:
        strip = gate_strip(placed, row.gate)
        for index, column in enumerate(placed.columns):
            lane = lanes.get(placed.column_net(index))
            if lane is None:
                continue
            lane.reach(placed.left, placed.right)
            middle = column.center().x
            box("Metal1", middle - 0.145, lane.y1 + 0.05, middle + 0.145, lane.y2 - 0.05)
            cuts("Via1", middle - 0.1, lane.y1 + 0.1, middle + 0.1, lane.y2 - 0.1)
        if not placed.dummy:
            taps.append((placed.device.nets[1], placed.centre + row.tap_offset,
                         strip, channel))
        elif well not in lanes:
            side = "left" if placed is row.placed[0] else "right"
            dummy_ties.append((well, side, strip, placed))


def draw_buses(channels):
    for key, levels in channels.items():
        nets = sorted({tap[0] for tap in taps if tap[3] == key},
                      key=lambda net: (BUS_ORDER + [net]).index(net))
        if len(nets) > len(levels):
            sys.exit(f"core.py: gate nets {nets} do not fit the {key} channel")
        for net, level in zip(nets, levels):
            bus = Track(net, level, level + 1.0, 1e9, -1e9)
            tracks.append(bus)
            for _, x, strip, _ in (tap for tap in taps if tap[3] == key and tap[0] == net):
                bus.reach(x - 0.25, x + 0.25)
                box("Metal1", x - 0.25, min(strip[0], bus.y1), x + 0.25, max(strip[1], bus.y2))
                cuts("Via1", x - 0.2, bus.y1 + 0.1, x + 0.2, bus.y2 - 0.1)


def draw_trunks(trunks):
    for net in set(pins) - set(trunks):
        sys.exit(f"core.py: net {net} has a pad but no trunk")
    for net in {track.net for track in tracks} - set(trunks):
        own = [track for track in tracks if track.net == net]
        if len(own) > 1 and not all(track.ring_sides for track in own):
            sys.exit(f"core.py: net {net} is drawn in {len(own)} places with no trunk")
    for net, xs in trunks.items():
        own = [track for track in tracks if track.net == net]
        spans = [(track.y1, track.y2) for track in own] + pins.get(net, [])
        if len(spans) < 2:
            sys.exit(f"core.py: the {net} trunk joins nothing")
        low, high = min(span[0] for span in spans), max(span[1] for span in spans)
        for x in xs:
            box("Metal3", x - TRUNK_W / 2, low, x + TRUNK_W / 2, high)
            for track in own:
                track.reach(x - TRUNK_W / 2, x + TRUNK_W / 2)
                cuts("Via2", x - TRUNK_W / 2 + 0.1, track.y1 + 0.1,
                     x + TRUNK_W / 2 - 0.1, track.y2 - 0.1)


# ---------------------------------------------------------------------------
# Wells and taps
# ---------------------------------------------------------------------------

def ring_sides(inner, rungs=()):
    x1, y1, x2, y2 = inner.left - 1, inner.bottom - 1, inner.right + 1, inner.top + 1
    sides = {"bottom": db.DBox(x1, y1, x2, y1 + 1), "top": db.DBox(x1, y2 - 1, x2, y2),
             "left": db.DBox(x1, y1 + 1, x1 + 1, y2 - 1),
             "right": db.DBox(x2 - 1, y1 + 1, x2, y2 - 1)}
    for index, y in enumerate(rungs):
        sides[f"rung{index}"] = db.DBox(x1 + 1, y, x2 - 1, y + 1)
    return sides


def draw_ties(sides, tap):
    # side pieces and rungs stop 0.3 um short, or the contacts of abutting
    # pieces come too close (Cnt.b); one pSD then covers the gaps (pSD.b)
    for name, side in sides.items():
        piece = side
        if name in ("left", "right"):
            piece = side.enlarged(0, -0.3)
        elif name.startswith("rung"):
            piece = side.enlarged(-0.3, 0)
        pcell(tap, {"w": um(piece.width()), "l": um(piece.height())}, piece.left, piece.bottom)
        if tap == "ptap1":
            implant = side.enlarged(0.03, 0.03)
            box("pSD", implant.left, implant.bottom, implant.right, implant.top)


def ring_metal(sides, net):
    for side in sides.values():
        box("Metal1", side.left, side.bottom, side.right, side.top)
    for track in tracks:
        for name in track.ring_sides if track.net == net else ():
            side = sides[name]
            track.reach(side.left, side.right)
            cuts("Via1", side.left + 0.1, track.y1 + 0.1, side.right - 0.1, track.y2 - 0.1)


def extent(rows):
    area = db.DBox()
    for row in rows:
        for placed in row.placed:
            area += db.DBox(placed.left, placed.y - 1.2, placed.right,
                            placed.y + placed.height + 1.2)
    return area


def inner_box(rows, channel_top):
    area = extent(rows).enlarged(RING_GAP, RING_GAP)
    return db.DBox(area.left, area.bottom, area.right, max(area.top, channel_top + 0.5))


# ---------------------------------------------------------------------------
# Compensation
# ---------------------------------------------------------------------------
# Rz stands between Cc and the ring, its top end on the o1 bus and its
# bottom end on Cc's bottom plate (Metal5). The top plate (TopMetal1) comes
# down to the o2 trunk beside Cc's top corner.

def draw_compensation(cc, rz, cap_top, rz_top, channel):
    if rz.nets[0] != cc.nets[1]:
        sys.exit(f"core.py: RZ ends on {rz.nets[0]} and CC on {cc.nets[1]}, "
                 f"which the floorplan joins")
    if rz.bends:
        sys.exit(f"core.py: RZ has {rz.bends} bends; only a straight Rz is drawn")
    if rz.nets[2] != WELL_NET["sg13_hv_nmos"]:
        sys.exit(f"core.py: RZ's bulk {rz.nets[2]} is not the substrate (vss)")

    cap_x = CAP_RIGHT - 0.6 - cc.w
    pcell("cmim", {"w": um(cc.w), "l": um(cc.l)}, cap_x, cap_top - cc.l)

    rz_y = rz_top - rz.l - 0.43
    pcell("rppd", {"w": um(rz.w), "l": um(rz.l), "b": 0}, RZ_X, rz_y)
    taps.append((rz.nets[1], RZ_X + rz.w / 2, (rz_y + rz.l + 0.13, rz_top), channel))

    # Rz's lower end up to Metal5 and across to the bottom plate
    bottom = (RZ_X, rz_y - 1.1, RZ_X + rz.w, rz_y - 0.13)
    stack(*bottom, 1, 5)
    plate = max(min(bottom[1], cap_top - 1.5), cap_top - cc.l + 0.5)
    box("Metal5", CAP_RIGHT - 0.5, plate, bottom[2], plate + 1.0)
    box("Metal5", bottom[0], plate, bottom[2], bottom[3])

    # top plate out on TopMetal1, down to the trunk through a Metal5 island
    tab = (cap_x + cc.w - 1.0, cap_top - 3.5, O2_X + 1.7, cap_top - 0.5)
    island = (O2_X - 1.25, cap_top - 3.3, O2_X + 1.25, cap_top - 0.7)
    box("TopMetal1", *tab)
    cuts("TopVia1", max(tab[0] + 0.42, island[0] + 0.1), max(tab[1] + 0.42, island[1] + 0.1),
         min(tab[2] - 0.42, island[2] - 0.1), min(tab[3] - 0.42, island[3] - 0.1))
    stack(*island, 3, 5)
    pins.setdefault(cc.nets[0], []).append((island[1], island[3]))


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

PORTS = ["vdd", "vss", "inp", "inn", "vbp", "o2"]


def main():
    parser = argparse.ArgumentParser(description="Draw the Zamlo core.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    for path in NETLISTS:
        if not path.is_file():
            sys.exit(f"core.py: {path} is missing")
    devices = read_devices(NETLISTS)
    drawn = {name for row in ROWS for name in row.devices if name} | {"CC", "RZ"}
    if set(devices) != drawn:
        sys.exit(f"core.py: the floorplan and the schematic differ in "
                 f"{sorted(set(devices) ^ drawn)}")
    rows = {row.name: row for row in ROWS}

    def finger(name):
        return devices[name].w / devices[name].ng

    # rows, from the mirror up; between the NMOS channel and the pair lie
    # the ptap ring, 3 um of space and the ntap ring
    mirror_top = finger("MC1")
    nmos_channel = [mirror_top + 1.7 + 1.5 * slot for slot in range(2)]
    pair_bottom = nmos_channel[-1] + 1.0 + 0.5 + 1.0 + 3.0 + 1.0 + RING_GAP + 1.2
    pair_channel = [pair_bottom + finger("MA1") + 1.7 + 1.5 * slot for slot in range(2)]
    pair_top = pair_channel[-1] + 2.7
    rung = pair_top + finger("MA1") + 1.5
    load_bottom = rung + 1.0 + 1.5
    load_channel = [load_bottom + finger("MT") + 1.7]
    levels = {"second": (mirror_top - finger("M7"), "nmos"), "mirror": (0.0, "nmos"),
              "pair_lower": (pair_bottom, "pair"), "pair_upper": (pair_top, "pair"),
              "load": (load_bottom, "load")}
    for index, row in enumerate(ROWS):
        if row.x is None:
            row.x = ROWS[index - 1].placed[-1].right + RING_GAP
        draw_row(row, devices, *levels[row.name])

    # Cc's top level with the ptap ring's
    draw_compensation(devices["CC"], devices["RZ"], nmos_channel[-1] + 2.5,
                      mirror_top + 1.1, "nmos")

    # gate buses; the input pair's two run side by side over one length
    draw_buses({"nmos": nmos_channel, "pair": pair_channel, "load": load_channel})
    pair_right = max(placed.right for name in ("pair_lower", "pair_upper")
                     for placed in rows[name].placed if not placed.dummy)
    for track in tracks:
        if track.y1 in pair_channel:
            track.x1, track.x2 = PORT_X, pair_right

    def centre(name, fraction=0.5):
        placed = next(placed for row in ROWS for placed in row.placed
                      if placed.device.name == name)
        return placed.left + fraction * (placed.right - placed.left)

    # trunks named by the drain they serve
    drain = {name: device.nets[0] for name, device in devices.items()}
    draw_trunks({drain["MT"]: [centre("MT", 0.25), centre("MT", 0.75)],
                 drain["MD1"]: [centre("MD1"), centre("MD2")],
                 drain["MC1"]: [centre("MC1"), centre("MC2")],
                 drain["M6"]: [O2_X]})

    # rings: substrate ties round the NMOS, well ties round the n-well
    nmos = ring_sides(inner_box([rows["mirror"], rows["second"]], nmos_channel[-1] + 1.0))
    pmos = ring_sides(inner_box([rows["pair_lower"], rows["pair_upper"], rows["load"]],
                                load_channel[-1] + 1.0), [rung])
    draw_ties(nmos, "ptap1")
    draw_ties(pmos, "ntap1")
    ring_metal(nmos, "vss")
    ring_metal(pmos, "vdd")
    rings = {"vss": nmos, "vdd": pmos}
    for net, side, strip, placed in dummy_ties:
        ring = rings[net][side]
        box("Metal1", ring.left if side == "left" else ring.right, strip[0],
            placed.centre, strip[1])

    well = db.DBox()
    for side in pmos.values():
        well += side
    well = well.enlarged(0.3, 0.3)
    box("NWell", well.left, well.bottom, well.right, well.top)
    for group in ([rows["mirror"], rows["second"]],
                  [rows["pair_lower"], rows["pair_upper"], rows["load"]]):
        oxide = extent(group).enlarged(0.62, 0.62)
        box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    for track in tracks:
        box("Metal2", track.x1, track.y1, track.x2, track.y2)
    for port in PORTS:
        track = next((track for track in tracks if track.net == port), None)
        if track is None:
            sys.exit(f"core.py: port {port} has no drawn track")
        label("Metal2", port, track.x1 + 0.5, (track.y1 + track.y2) / 2)

    args.out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(args.out), options)


if __name__ == "__main__":
    main()
