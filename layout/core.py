# ---------------------------------------------------------------------------
# core.py   drawn core from the kit's PCells
# ---------------------------------------------------------------------------

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from drawing import (ROOT, WELL_NET, Canvas, Track, db, fail, lane_bands, read_devices,
                     read_ports, ring_sides, row_device, um)

NETLISTS = [ROOT / "build/xschem/stage1.spice", ROOT / "build/xschem/stage2.spice"]
TOP      = ROOT / "netlist/core.spice"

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

CLAMP = "MCL"     # under M7, inside the ptap ring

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
CLAMP_GAP  = 1.0     # clamp's active below M7's

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

canvas = Canvas("core")
box, label, cuts, stack = canvas.box, canvas.label, canvas.cuts, canvas.stack
pcell, place_mos, gate_strip = canvas.pcell, canvas.place_mos, canvas.gate_strip


# ---------------------------------------------------------------------------
# Tracks and trunks
# ---------------------------------------------------------------------------
# Metal2 runs along x (lanes over the active, buses between rows), Metal3
# along y (trunks). A trunk drops Via2 on every Metal2 track of its own net.

tracks = []
pins = {}          # Metal3 pads that a trunk of the net must reach
taps = []          # gate taps: net, x, strip, channel
dummy_ties = []    # dummies with no lane of their well's net: net, side, strip, placed


def draw_row(row, devices, y, channel):
    x = row.x
    for index, name in enumerate(row.devices):
        if name and devices[name].model not in WELL_NET:
            fail(f"{name} ({devices[name].model}) is placed in a transistor row")
        device = row_device(devices, row.devices, index, row.name)
        placed = place_mos(device, name is None, x, y)
        row.placed.append(placed)
        x = placed.right + DEVICE_GAP

    matched = [placed.device for placed in row.placed if not placed.dummy]
    well = WELL_NET[matched[0].model]
    for device in matched:
        if WELL_NET.get(device.model) != well or device.nets[3] != well:
            fail(f"{device.name} ({device.model}, bulk {device.nets[3]}) "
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
            canvas.column_drop(middle, lane.y1, lane.y2)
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
            fail(f"gate nets {nets} do not fit the {key} channel")
        for net, level in zip(nets, levels):
            bus = Track(net, level, level + 1.0, 1e9, -1e9)
            tracks.append(bus)
            for _, x, strip, _ in (tap for tap in taps if tap[3] == key and tap[0] == net):
                canvas.gate_tap(bus, x, strip)


# ---------------------------------------------------------------------------
# Wells and taps
# ---------------------------------------------------------------------------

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
        fail(f"RZ ends on {rz.nets[0]} and CC on {cc.nets[1]}, "
             f"which the floorplan joins")
    if rz.bends:
        fail(f"RZ has {rz.bends} bends; only a straight Rz is drawn")
    if rz.nets[2] != WELL_NET["sg13_hv_nmos"]:
        fail(f"RZ's bulk {rz.nets[2]} is not the substrate (vss)")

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
# Clamp
# ---------------------------------------------------------------------------
# The clamp stands under M7. Its drain rises on Metal3 straight to the o1
# bus over M7, the shortest strap to o1, and o1 is the Miller node, so it
# must gain little capacitance. Its gate drops on Metal3 to a port at the
# cell's bottom edge, well away from o1 and the pair.

def draw_clamp(clamp, second, channel, ring):
    well = WELL_NET["sg13_hv_nmos"]
    if WELL_NET.get(clamp.model) != well or clamp.nets[2] != well or clamp.nets[3] != well:
        fail(f"{clamp.name} ({clamp.model}, source {clamp.nets[2]}, bulk {clamp.nets[3]}) "
             f"is drawn as an NMOS with source and bulk on the ring's {well}")
    if clamp.ng != 1:
        fail(f"{clamp.name} has {clamp.ng} fingers, and one is drawn")
    bus = next((track for track in tracks
                if track.net == clamp.nets[0] and track.y1 in channel), None)
    if bus is None:
        fail(f"{clamp.name}'s drain net {clamp.nets[0]} has no bus in the NMOS channel")

    top = second.y - CLAMP_GAP
    placed = place_mos(clamp, False, second.left, top - clamp.w)
    strip = gate_strip(placed, "bottom")
    source, drain = placed.columns

    box("Metal1", ring["left"].right, placed.y, source.right, top)

    middle = drain.center().x
    stack(middle - 0.2, top - 0.7, middle + 0.2, top - 0.05, 1, 3)
    box("Metal3", middle - 0.2, top - 0.7, middle + 0.2, bus.y2)
    bus.reach(middle - 0.25, middle + 0.25)
    cuts("Via2", middle - 0.14, bus.y1 + 0.1, middle + 0.14, bus.y2 - 0.1)
    return placed, strip


def clamp_port(placed, strip, net):
    """The clamp's gate down on Metal3 to the cell's bottom edge, labelled there."""
    finger = placed.fingers[0]
    bottom = canvas.top.dbbox().bottom
    box("Metal1", finger.left, strip[0] - 0.5, finger.right, strip[1])
    stack(finger.left, strip[0] - 0.5, finger.right, strip[0] - 0.05, 1, 3)
    box("Metal3", finger.left, bottom, finger.right, strip[0] - 0.05)
    label("Metal3", net, finger.center().x, bottom + 0.3)


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Draw the Zamlo core.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    devices = read_devices(NETLISTS)
    ports = read_ports(TOP, "core")
    drawn = {name for row in ROWS for name in row.devices if name} | {"CC", "RZ", CLAMP}
    if set(devices) != drawn:
        fail(f"the floorplan and the schematic differ in "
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
    canvas.trunks({drain["MT"]: [centre("MT", 0.25), centre("MT", 0.75)],
                 drain["MD1"]: [centre("MD1"), centre("MD2")],
                 drain["MC1"]: [centre("MC1"), centre("MC2")],
                 drain["M6"]: [O2_X]}, tracks, pins, TRUNK_W)

    # rings: substrate ties round the NMOS, well ties round the n-well
    nmos = ring_sides(inner_box([rows["mirror"], rows["second"]], nmos_channel[-1] + 1.0))
    pmos = ring_sides(inner_box([rows["pair_lower"], rows["pair_upper"], rows["load"]],
                                load_channel[-1] + 1.0), [rung])
    canvas.draw_ties(nmos, "ptap1")
    canvas.draw_ties(pmos, "ntap1")
    for sides, net in ((nmos, "vss"), (pmos, "vdd")):
        canvas.ring_metal(sides)
        canvas.tie_tracks(sides, net, tracks)
    rings = {"vss": nmos, "vdd": pmos}
    for net, side, strip, placed in dummy_ties:
        ring = rings[net][side]
        box("Metal1", ring.left if side == "left" else ring.right, strip[0],
            placed.centre, strip[1])

    clamp, clamp_strip = draw_clamp(devices[CLAMP], rows["second"].placed[0], nmos_channel, nmos)
    gate = devices[CLAMP].nets[1]
    if gate not in ports:
        fail(f"{CLAMP}'s gate net {gate} is no port of the core, and only a port is drawn")

    canvas.well(pmos)
    for group in ([rows["mirror"], rows["second"]],
                  [rows["pair_lower"], rows["pair_upper"], rows["load"]]):
        oxide = extent(group).enlarged(0.62, 0.62)
        box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    canvas.tracks_and_ports(tracks, [port for port in ports if port != gate])
    clamp_port(clamp, clamp_strip, gate)

    canvas.write(args.out)


if __name__ == "__main__":
    main()
