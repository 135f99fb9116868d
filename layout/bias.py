# ---------------------------------------------------------------------------
# bias.py   drawn beta-multiplier bias and its start-up
# ---------------------------------------------------------------------------

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from drawing import (ROOT, WELL_NET, Canvas, Track, db, fail, read_devices, read_ports,
                     ring_sides, row_device, um)

NETLIST = ROOT / "build/xschem/bias.spice"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Placement only: every size and net comes from the netlisted schematic.
# Rows are stacked, each in a band of its own, so that a track can run
# along x to its net's trunk without meeting another net's track. DUMMY
# stands for a two-finger copy of its neighbour's finger, and in the
# resistor stack for a copy of RB with both ends on the substrate ring.

DUMMY = None


@dataclass
class Row:
    name: str
    devices: list
    gate: str                 # side of the gate strip, "top" or "bottom"
    lanes: str                # "over" the active, or "beside" it, away from the gates
    matched: bool = False     # units of one size only
    ties: tuple = ()          # ring sides that the well net's lane reaches
    drain_left: tuple = ()    # devices turned round, drain column on the left
    tap_x: float = None       # gate tap, where not at each device's centre
    x: float = 0.0
    y: float = 0.0
    placed: list = field(default_factory=list)
    tracks: list = field(default_factory=list)

    @property
    def top(self):
        return self.y + self.placed[0].height


MATCHED_N = Row("matched_n", [DUMMY, "MN2A", "MN2B", "MN1", "MN2C", "MN2D", DUMMY],
                "top", "over", True, ("left", "right"))
STARTUP_N = Row("startup_n", ["MS2", "MS3"], "bottom", "beside", ties=("right",))
MATCHED_P = Row("matched_p", [DUMMY, "MP1A", "MP2A", "MP2B", "MP1B", DUMMY],
                "bottom", "over", True, ("left", "right"))
STARTUP_P = Row("startup_p", ["MS1"], "bottom", "beside", ties=("right",),
                drain_left=("MS1",))
RESISTORS = [DUMMY, "RB", DUMMY]

# lanes from the gate side outwards; buses from the lower row upwards
LANE_ORDER = ["vbn", "vbp", "nsu", "vss", "vdd", "nr"]
BUS_ORDER  = ["vbn", "nsu", "vbp", "vss"]

DEVICE_GAP   = 1.0
RING_GAP     = 1.5
WELL_GAP     = 3.0    # ptap ring to ntap ring, as in the core
TRUNK_W      = 1.0
LANE_W       = 0.8    # lanes beside a short device
RES_PITCH    = 2.0
OXIDE_CLEAR  = 2.5    # RB's EXTBlock to the NMOS row's active, clear of its ThickGateOx
STARTUP_LIFT = 1.7    # gate strip edge to its bus, as in the core

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

canvas = Canvas("bias")
box, label, cuts, stack = canvas.box, canvas.label, canvas.cuts, canvas.stack


tracks = []
pins = {}      # Metal3 pads that a trunk of the net must reach
taps = []      # gate taps: net, x, strip


def ordered(nets, order):
    return sorted(nets, key=lambda net: (order.index(net) if net in order else len(order), net))


def column_net(row, placed, index):
    if placed.dummy:
        return WELL_NET[placed.device.model]
    drain, _, source, _ = placed.device.nets
    left, right = (drain, source) if placed.device.name in row.drain_left else (source, drain)
    return left if index % 2 == 0 else right


def lane_bands(row, count):
    """Lanes over the active share its height; lanes beside it stack outwards."""
    height = row.placed[0].height
    if row.lanes == "over":
        size = (height - 0.5 - 0.5 * (count - 1)) / count
        bands = [(0.25 + index * (size + 0.5), 0.25 + index * (size + 0.5) + size)
                 for index in range(count)]
        if row.gate == "top":
            bands = [(height - high, height - low) for low, high in bands]
    else:
        bands = [(height + 0.6 + index * (LANE_W + 0.5),
                  height + 0.6 + index * (LANE_W + 0.5) + LANE_W) for index in range(count)]
        if row.gate == "top":
            bands = [(-high, -low) for low, high in bands]
    return [(row.y + low, row.y + high) for low, high in bands]


def draw_row(row, devices):
    x = row.x
    for index, name in enumerate(row.devices):
        device = row_device(devices, row.devices, index, row.name)
        if device.model not in WELL_NET:
            fail(f"{device.name} ({device.model}) is placed in the transistor row {row.name}")
        placed = canvas.place_mos(device, name is None, x, row.y)
        row.placed.append(placed)
        x = placed.right + DEVICE_GAP

    matched = [placed.device for placed in row.placed if not placed.dummy]
    well = WELL_NET[matched[0].model]
    unit = matched[0]
    for device in matched:
        if WELL_NET[device.model] != well or device.nets[3] != well:
            fail(f"{device.name} ({device.model}, bulk {device.nets[3]}) "
                 f"does not fit the {well} row {row.name}")
        if row.matched and (device.w, device.l, device.ng) != (unit.w, unit.l, unit.ng):
            fail(f"{device.name} is {device.w}/{device.l} um in {device.ng} and {unit.name} "
                 f"{unit.w}/{unit.l} um in {unit.ng}; the row {row.name} holds like units only")

    # lanes, one for each source and drain net, and the well's for the dummies
    nets = {net for device in matched for net in (device.nets[0], device.nets[2])}
    if any(placed.dummy for placed in row.placed):
        nets.add(well)
    nets = ordered(nets, LANE_ORDER)
    lanes = {}
    for net, (low, high) in zip(nets, lane_bands(row, len(nets))):
        lanes[net] = Track(net, low, high, ring_sides=row.ties if net == well else ())
        tracks.append(lanes[net])
    row.tracks = list(lanes.values())

    for placed in row.placed:
        strip = canvas.gate_strip(placed, row.gate)
        for index, column in enumerate(placed.columns):
            lane = lanes[column_net(row, placed, index)]
            middle = column.center().x
            if row.lanes == "over":
                lane.reach(placed.left, placed.right)
                box("Metal1", middle - 0.145, lane.y1 + 0.05, middle + 0.145, lane.y2 - 0.05)
            else:
                # the column runs on in Metal1, under the other lanes, to its own
                lane.reach(middle - 0.3, middle + 0.3)
                low, high = (column.bottom, lane.y2 - 0.05) if lane.y1 > column.top else \
                            (lane.y1 + 0.05, column.top)
                box("Metal1", middle - 0.145, low, middle + 0.145, high)
            cuts("Via1", middle - 0.1, lane.y1 + 0.1, middle + 0.1, lane.y2 - 0.1)
        if not placed.dummy:
            fingers = placed.fingers[0].left + 0.25, placed.fingers[-1].right - 0.25
            x = placed.centre if row.tap_x is None else min(max(row.tap_x, fingers[0]), fingers[1])
            taps.append((placed.device.nets[1], x, strip))


def draw_buses(levels, row_taps):
    nets = ordered({tap[0] for tap in row_taps}, BUS_ORDER)
    if len(nets) > len(levels):
        fail(f"gate nets {nets} do not fit a channel of {len(levels)} buses")
    for net, level in zip(nets, levels):
        bus = Track(net, level, level + 1.0)
        tracks.append(bus)
        for _, x, strip in (tap for tap in row_taps if tap[0] == net):
            canvas.gate_tap(bus, x, strip)


def gate_nets(devices, *rows):
    return {devices[name].nets[1] for row in rows for name in row.devices if name}


def devices_box(row):
    return db.DBox(row.placed[0].left, row.y - 1.2, row.placed[-1].right, row.top + 1.2)


def extent(row):
    """The row with its gate strip and its lanes."""
    area = devices_box(row)
    for track in row.tracks:
        area += db.DBox(area.left, track.y1, area.right, track.y2)
    return area


# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# Each is turned to lie along x. An end on the substrate ring's net is
# strapped to the ring in Metal1; any other end is lifted to Metal3 for its
# net's trunk.

def draw_resistors(devices, x0):
    names = [name for name in RESISTORS if name]
    main = devices[names[0]]
    if main.model != "rppd" or main.bends:
        fail(f"{main.name} ({main.model}, b={main.bends}) is not drawn as a straight rppd")
    if main.nets[2] != WELL_NET["sg13_hv_nmos"]:
        fail(f"{main.name}'s bulk {main.nets[2]} is not the substrate")
    ends = []     # net, Metal1 box
    for index, name in enumerate(RESISTORS):
        cell = canvas.layout.create_cell(
            "rppd", "SG13_dev", {"w": um(main.w), "l": um(main.l), "b": 0})
        trans = db.DTrans(db.DTrans.R90, db.DVector(x0 + main.l, index * RES_PITCH))
        canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        pads = sorted((item.transformed(trans) for item in canvas.cell_boxes(cell, "Metal1")),
                      key=lambda item: item.left)
        nets = main.nets[:2] if name else [main.nets[2]] * 2
        ends += list(zip(nets, pads))
    top = (len(RESISTORS) - 1) * RES_PITCH + main.w + 0.2
    return ends, top


def join_resistor_ends(ends, sides, ring_net):
    for net, pad in ends:
        if net == ring_net:
            side = sides["left"] if pad.center().x < sides["bottom"].center().x else sides["right"]
            box("Metal1", min(pad.left, side.right), pad.bottom, max(pad.right, side.left), pad.top)
            continue
        outward = -0.5 if pad.center().x < sides["bottom"].center().x else 0.5
        lifted = (min(pad.left, pad.left + outward), pad.bottom,
                  max(pad.right, pad.right + outward), pad.top)
        stack(*lifted, 1, 3)
        pins.setdefault(net, []).append((lifted[1], lifted[3], (lifted[0] + lifted[2]) / 2))


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

def draw_ring(inner, tap):
    sides = ring_sides(inner)
    canvas.draw_ties(sides, tap)
    canvas.ring_metal(sides)
    return sides


def oxide(rows):
    """One ThickGateOx over the rows of a ring, so that no narrow gap is left between them."""
    area = db.DBox()
    for row in rows:
        area += devices_box(row)
    area = area.enlarged(0.62, 0.62)
    box("ThickGateOx", area.left, area.bottom, area.right, area.top)


# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the Zamlo bias.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    devices = read_devices([NETLIST])
    ports = read_ports(NETLIST, "bias")
    drawn = {name for row in (MATCHED_N, STARTUP_N, MATCHED_P, STARTUP_P)
             for name in row.devices if name} | {name for name in RESISTORS if name}
    if set(devices) != drawn:
        fail(f"the floorplan and the schematic differ in {sorted(set(devices) ^ drawn)}")
    vss, vdd = WELL_NET["sg13_hv_nmos"], WELL_NET["sg13_hv_pmos"]

    # substrate ring: RB between its dummies, the matched NMOS row over it,
    # the gate channel, and the start-up NMOS over the row's right half
    ends, resistor_top = draw_resistors(devices, 0.6)
    MATCHED_N.y = resistor_top + OXIDE_CLEAR
    draw_row(MATCHED_N, devices)
    n_channel = [MATCHED_N.top + 1.7 + 1.5 * slot
                 for slot in range(len(gate_nets(devices, MATCHED_N, STARTUP_N)))]
    STARTUP_N.x = MATCHED_N.placed[4].left
    STARTUP_N.y = n_channel[-1] + 1.0 + STARTUP_LIFT
    draw_row(STARTUP_N, devices)
    draw_buses(n_channel, taps)
    taps.clear()

    area = extent(MATCHED_N) + extent(STARTUP_N)
    for _, pad in ends:
        area += pad.enlarged(0.5, 0)
    inner = area.enlarged(RING_GAP, RING_GAP)
    nmos_sides = draw_ring(inner, "ptap1")
    join_resistor_ends(ends, nmos_sides, vss)
    canvas.tie_tracks(nmos_sides, vss, MATCHED_N.tracks + STARTUP_N.tracks)

    # n-well ring: the matched PMOS row over its gate channel, and the long
    # start-up PMOS over a channel of its own
    p_inner = nmos_sides["top"].top + WELL_GAP + 1.0
    p_channel = [p_inner + 0.5 + 1.5 * slot
                 for slot in range(len(gate_nets(devices, MATCHED_P)))]
    MATCHED_P.y = p_channel[-1] + 1.0 + 1.7
    draw_row(MATCHED_P, devices)
    draw_buses(p_channel, taps)
    taps.clear()

    s_channel = [MATCHED_P.top + 1.0 + 1.5 * slot
                 for slot in range(len(gate_nets(devices, STARTUP_P)))]
    STARTUP_P.y = s_channel[-1] + 1.0 + 1.7
    STARTUP_P.tap_x = MATCHED_N.placed[-1].centre
    draw_row(STARTUP_P, devices)
    draw_buses(s_channel, taps)

    area = extent(MATCHED_P) + extent(STARTUP_P)
    inner = area.enlarged(RING_GAP, RING_GAP)
    inner = db.DBox(inner.left, p_inner, inner.right, inner.top)
    pmos_sides = draw_ring(inner, "ntap1")
    canvas.tie_tracks(pmos_sides, vdd, MATCHED_P.tracks + STARTUP_P.tracks)
    canvas.well(pmos_sides)
    oxide([MATCHED_N, STARTUP_N])
    oxide([MATCHED_P, STARTUP_P])

    # trunks over the matched NMOS row, named by the net each one serves;
    # the resistor's lifted end brings its own
    trunks = {net: spans[0][2] for net, spans in pins.items()}
    for name, terminal, index in (("MN2A", 0, 1), ("MN1", 0, 3), ("MS2", 0, 5), ("MS1", 1, 6)):
        trunks[devices[name].nets[terminal]] = MATCHED_N.placed[index].centre
    canvas.trunks({net: [x] for net, x in trunks.items()}, tracks, pins, TRUNK_W)

    canvas.tracks_and_ports(tracks, ports)

    canvas.write(args.out)


if __name__ == "__main__":
    main()
