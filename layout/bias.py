# ---------------------------------------------------------------------------
# bias.py   drawn beta-multiplier bias and its start-up
# ---------------------------------------------------------------------------

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from drawing import (ROOT, WELL_NET, Canvas, Track, db, fail, lane_bands, read_devices,
                     read_ports, ring_sides, row_device, um)

NETLIST = ROOT / "build/xschem/bias.spice"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Placement only: every size and net comes from the netlisted schematic.
# MS1 sets the width, so its row runs along the top of an L-shaped n-well
# whose leg holds the matched PMOS row. The substrate ring sits under MS1
# beside the leg. Within a ring each net's tracks keep to a band of their
# own, so that a track can run along x to its net's trunk without meeting
# another net's track. vbp and vbn cross from one ring to the other on two
# tracks under the matched PMOS leg, in the clearance between RB and the
# matched NMOS row. DUMMY stands for a two-finger copy of its neighbour's
# finger, and in the resistor stack for a copy of RB with both ends on the
# substrate ring.
#
# The power-down devices sit right of the substrate ring and under the
# band, inside the bounding box that MS1 already sets: the NMOS in a ring
# of their own, the PMOS in a second leg hanging from the band. The
# crossing tracks and the start-up lanes run on out of the substrate ring
# to trunks beside it, which take the drains of MPN, MPS and MPU. pd and
# pdb pass from one power-down ring to the other on trunks in the gap
# between the two, and MS1's source drops from the band to MSC's drain.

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
    lane_gap: float = 0.6     # active edge to the first lane beside it
    x: float = 0.0
    y: float = 0.0
    placed: list = field(default_factory=list)
    tracks: list = field(default_factory=list)

    @property
    def top(self):
        return self.y + self.placed[0].height


MATCHED_N = Row("matched_n", [DUMMY, "MN2A", "MN2B", "MN1", "MN2C", "MN2D", DUMMY],
                "top", "over", True, ("left",))
STARTUP_N = Row("startup_n", ["MS2", "MS3"], "top", "beside", ties=("right",))
MATCHED_P = Row("matched_p", [DUMMY, "MP1A", "MP2A", "MP2B", "MP1B", DUMMY],
                "bottom", "over", True, ("left", "right"))
STARTUP_P = Row("startup_p", ["MS1"], "bottom", "beside", ties=("right",),
                drain_left=("MS1",))
RESISTORS = [DUMMY, "RB", DUMMY]
POWER_N   = Row("power_n", ["MPN", "MPS", "MIN"], "top", "beside", ties=("left",))
POWER_P   = Row("power_p", ["MPU", "MIP", "MSC"], "bottom", "beside", ties=("right",))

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
STARTUP_GAP  = 4.0    # matched NMOS row to MS2, room for the vbp and vbn trunks
POWER_GAP    = 5.0    # substrate ring to the power-down ring, room for three trunks
LANE_PITCH   = LANE_W + 0.5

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


def row_bands(row, count):
    """Lanes over the active share its height; lanes beside it stack outwards."""
    height = row.placed[0].height
    if row.lanes == "over":
        bands = lane_bands(height, count, row.gate)
    else:
        start = height + row.lane_gap
        bands = [(start + index * (LANE_W + 0.5), start + index * (LANE_W + 0.5) + LANE_W)
                 for index in range(count)]
        if row.gate == "top":
            bands = [(height - high, height - low) for low, high in bands]
    return [(row.y + low, row.y + high) for low, high in bands]


def row_devices(row, devices):
    found = []
    for index in range(len(row.devices)):
        device = row_device(devices, row.devices, index, row.name)
        if device.model not in WELL_NET:
            fail(f"{device.name} ({device.model}) is placed in the transistor row {row.name}")
        found.append(device)
    return found


def measure(row, devices):
    """Left and right offsets and height of a row, from a trial placement on a canvas of its own."""
    trial = Canvas("trial")
    placed, x = [], 0.0
    for name, device in zip(row.devices, row_devices(row, devices)):
        placed.append(trial.place_mos(device, name is None, x, 0.0))
        x = placed[-1].right + DEVICE_GAP
    return placed[0].left, placed[-1].right, placed[0].height


def draw_row(row, devices):
    x = row.x
    for name, device in zip(row.devices, row_devices(row, devices)):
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
    for net, (low, high) in zip(nets, row_bands(row, len(nets))):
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
                canvas.column_drop(middle, lane.y1, lane.y2)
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
    buses = []
    for net, level in zip(nets, levels):
        bus = Track(net, level, level + 1.0)
        buses.append(bus)
        for _, x, strip in (tap for tap in row_taps if tap[0] == net):
            canvas.gate_tap(bus, x, strip)
    tracks.extend(buses)
    row_taps.clear()
    return buses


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

def draw_ring(sides, tap):
    canvas.draw_ties(sides, tap)
    canvas.ring_metal(sides)
    return sides


def well_ring(band, leg):
    """An ntap ring round an L: a band along the top, and a leg under its left end.

    band and leg are the inner boxes, with the leg's top on the band's
    bottom. Returns the sides of the band and those of the leg; both share
    the left side, and the band's bottom runs from the leg's right side.
    The NWell is drawn as two overlapping boxes, one over each arm.
    """
    x1, x2, x3 = band.left - 1, leg.right, band.right
    y1, y2, y3 = leg.bottom - 1, band.bottom - 1, band.top
    band_sides = {"top":    db.DBox(x1, y3, x3 + 1, y3 + 1),
                  "bottom": db.DBox(x2, y2, x3 + 1, y2 + 1),
                  "left":   db.DBox(x1, y1 + 1, x1 + 1, y3),
                  "right":  db.DBox(x3, y2 + 1, x3 + 1, y3)}
    leg_sides = {"bottom": db.DBox(x1, y1, x2 + 1, y1 + 1),
                 "right":  db.DBox(x2, y1 + 1, x2 + 1, y2)}
    draw_ring(band_sides, "ntap1")
    draw_ring(leg_sides, "ntap1")
    canvas.well({"band": db.DBox(x1, y2, x3 + 1, y3 + 1)})
    canvas.well({"leg": db.DBox(x1, y1, x2 + 1, y2 + 1)})
    return band_sides, dict(leg_sides, left=band_sides["left"])


def lane_depth(row, devices):
    """Height of the lanes beside a row, from the active's edge to the far lane."""
    nets = {net for name in row.devices for net in (devices[name].nets[0], devices[name].nets[2])}
    return row.lane_gap + len(nets) * LANE_PITCH - 0.5


def hanging_leg(band_sides, leg):
    """An ntap ring round a leg whose top is the band's bottom side.

    leg is the inner box, up to the band's bottom side. The NWell over the
    leg overlaps the band's.
    """
    x1, x2 = leg.left - 1, leg.right
    y1, y2 = leg.bottom - 1, band_sides["bottom"].bottom
    if x1 < band_sides["bottom"].left or x2 + 1 > band_sides["bottom"].right:
        fail("the power-down leg does not hang wholly from the band's bottom side")
    sides = {"bottom": db.DBox(x1, y1, x2 + 1, y1 + 1),
             "left":   db.DBox(x1, y1 + 1, x1 + 1, y2),
             "right":  db.DBox(x2, y1 + 1, x2 + 1, y2)}
    draw_ring(sides, "ntap1")
    canvas.well(sides)
    return sides


def oxide_area(rows):
    area = db.DBox()
    for row in rows:
        area += devices_box(row)
    return area.enlarged(0.62, 0.62)


def oxide(area):
    box("ThickGateOx", area.left, area.bottom, area.right, area.top)


# ---------------------------------------------------------------------------
# Power-down
# ---------------------------------------------------------------------------

def draw_power_down(devices, nmos_sides, band_sides, crossing):
    vss = WELL_NET["sg13_hv_nmos"]

    # NMOS ring, its bottom level with the substrate ring's
    left = measure(POWER_N, devices)[0]
    POWER_N.x = nmos_sides["right"].right + POWER_GAP + 1.0 + RING_GAP - left
    POWER_N.y = nmos_sides["bottom"].top + RING_GAP + lane_depth(POWER_N, devices)
    draw_row(POWER_N, devices)
    n_bus = draw_buses([POWER_N.top + STARTUP_LIFT], taps)
    area = extent(POWER_N)
    for bus in n_bus:
        area += db.DBox(area.left, bus.y1, area.right, bus.y2)
    n_sides = draw_ring(ring_sides(area.enlarged(RING_GAP, RING_GAP)), "ptap1")
    canvas.tie_tracks(n_sides, vss, POWER_N.tracks)
    oxide(oxide_area([POWER_N]))

    # PMOS leg, its lanes under the band's bottom side
    left, _, height = measure(POWER_P, devices)
    POWER_P.x = n_sides["right"].right + WELL_GAP + 1.0 + RING_GAP - left
    POWER_P.y = band_sides["bottom"].bottom - RING_GAP - lane_depth(POWER_P, devices) - height
    draw_row(POWER_P, devices)
    p_levels = [POWER_P.y - STARTUP_LIFT - 1.0 - 1.5 * slot
                for slot in reversed(range(len(gate_nets(devices, POWER_P))))]
    p_buses = draw_buses(p_levels, taps)
    leg = extent(POWER_P).enlarged(RING_GAP, RING_GAP)
    leg = db.DBox(leg.left, p_levels[0] - 0.5, leg.right, band_sides["bottom"].bottom)
    p_sides = hanging_leg(band_sides, leg)
    canvas.tie_tracks(p_sides, WELL_NET["sg13_hv_pmos"], POWER_P.tracks)
    oxide(oxide_area([POWER_P]))

    # Metal1 from ring to ring along the bottom: the power-down ring has no
    # other metal path to vss, and LVS refuses a source fed through the substrate
    bottom = n_sides["bottom"]
    box("Metal1", nmos_sides["right"].right, bottom.bottom, bottom.left, bottom.top)

    # drains onto the crossing and start-up tracks, on trunks beside the substrate ring
    def own(rows, net):
        return [track for row in rows for track in row.tracks if track.net == net]

    gap = nmos_sides["right"].right
    drains = ordered({devices[name].nets[0] for name in ("MPU", "MPS", "MPN")}, BUS_ORDER)
    for slot, net in enumerate(drains):
        side_tracks = [track for track in crossing if track.net == net] + \
            own([STARTUP_N, POWER_N, POWER_P], net)
        canvas.trunks({net: [gap + 1.0 + 1.5 * slot]}, side_tracks, {}, TRUNK_W)

    # pd and pdb between the rings; pd is the port
    pd, pdb = devices["MIN"].nets[1], devices["MIN"].nets[0]
    middle = n_sides["right"].right
    gap_tracks = own([POWER_N, POWER_P], pd) + own([POWER_N, POWER_P], pdb) + \
        [bus for bus in n_bus + p_buses if bus.net in (pd, pdb)]
    canvas.trunks({pdb: [middle + 1.0], pd: [middle + 2.5]}, gap_tracks, {}, TRUNK_W)

    # MS1's source down to MSC's drain
    source = devices["MS1"].nets[2]
    canvas.trunks({source: [POWER_P.placed[-1].centre]},
                  own([POWER_P, STARTUP_P], source), {}, TRUNK_W)


# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the Zamlo bias.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    devices = read_devices([NETLIST])
    ports = read_ports(NETLIST, "bias")
    drawn = {name for row in (MATCHED_N, STARTUP_N, MATCHED_P, STARTUP_P, POWER_N, POWER_P)
             for name in row.devices if name} | {name for name in RESISTORS if name}
    if set(devices) != drawn:
        fail(f"the floorplan and the schematic differ in {sorted(set(devices) ^ drawn)}")
    vss, vdd = WELL_NET["sg13_hv_nmos"], WELL_NET["sg13_hv_pmos"]

    # substrate ring
    ends, resistor_top = draw_resistors(devices, 0.6)
    MATCHED_N.y = resistor_top + OXIDE_CLEAR
    draw_row(MATCHED_N, devices)

    # MS2 and MS3 beside the matched row, tops level, sharing its gate
    # channel. Their lanes run below the matched row's vbp and vbn lanes,
    # which reach out to trunks in the gap between the two.
    gap_nets = {devices["MN2A"].nets[0], devices["MN1"].nets[0]}
    left, _, height = measure(STARTUP_N, devices)
    STARTUP_N.x = MATCHED_N.placed[-1].right + STARTUP_GAP - left
    STARTUP_N.y = MATCHED_N.top - height
    lowest = min(track.y1 for track in MATCHED_N.tracks if track.net in gap_nets)
    STARTUP_N.lane_gap = STARTUP_N.y - lowest + 0.3
    draw_row(STARTUP_N, devices)
    n_channel = [MATCHED_N.top + 1.7 + 1.5 * slot
                 for slot in range(len(gate_nets(devices, MATCHED_N, STARTUP_N)))]
    n_buses = draw_buses(n_channel, taps)

    area = extent(MATCHED_N) + extent(STARTUP_N)
    for bus in n_buses:
        area += db.DBox(area.left, bus.y1, area.right, bus.y2)
    for _, pad in ends:
        area += pad.enlarged(0.5, 0)
    nmos_sides = draw_ring(ring_sides(area.enlarged(RING_GAP, RING_GAP)), "ptap1")
    join_resistor_ends(ends, nmos_sides, vss)
    canvas.tie_tracks(nmos_sides, vss, MATCHED_N.tracks + STARTUP_N.tracks)

    # the leg's trunk nets cross under the leg, between RB and the matched row
    p_trunk_nets = ordered({devices["MP1B"].nets[0], devices["MP2B"].nets[0]}, LANE_ORDER)
    crossing = []
    for slot, net in enumerate(p_trunk_nets):
        low = resistor_top + 0.15 + slot * (LANE_W + 0.5)
        crossing.append(Track(net, low, low + LANE_W))
    if crossing[-1].y2 > MATCHED_N.y - 0.15:
        fail(f"the crossing tracks do not fit between RB and the row {MATCHED_N.name}")
    tracks.extend(crossing)

    # n-well: MS1 along the band over the substrate ring, its gate channel
    # under it, and the matched PMOS row in the leg to the ring's left
    band_bottom = nmos_sides["top"].top + WELL_GAP + 1.0
    s_channel = [band_bottom + 0.5 + 1.5 * slot
                 for slot in range(len(gate_nets(devices, STARTUP_P)))]
    left, right, height = measure(MATCHED_P, devices)
    MATCHED_P.x = nmos_sides["left"].left - WELL_GAP - 1.0 - RING_GAP - right
    MATCHED_P.y = s_channel[0] - 1.0 - height
    p_channel = [MATCHED_P.y - STARTUP_LIFT - 1.0 - 1.5 * slot
                 for slot in reversed(range(len(gate_nets(devices, MATCHED_P))))]
    draw_row(MATCHED_P, devices)
    p_buses = draw_buses(p_channel, taps)

    STARTUP_P.x = MATCHED_P.x + left - measure(STARTUP_P, devices)[0]
    STARTUP_P.y = s_channel[-1] + 1.0 + STARTUP_LIFT
    STARTUP_P.tap_x = STARTUP_N.placed[-1].centre
    draw_row(STARTUP_P, devices)
    s_buses = draw_buses(s_channel, taps)

    leg = extent(MATCHED_P).enlarged(RING_GAP, RING_GAP)
    band = extent(STARTUP_P).enlarged(RING_GAP, RING_GAP)
    band = db.DBox(min(band.left, leg.left), band_bottom,
                   max(band.right, nmos_sides["right"].right + WELL_GAP), band.top)
    leg = db.DBox(band.left, p_channel[0] - 0.5, leg.right, band_bottom)
    band_sides, leg_sides = well_ring(band, leg)
    canvas.tie_tracks(leg_sides, vdd, MATCHED_P.tracks)
    canvas.tie_tracks(band_sides, vdd, STARTUP_P.tracks)

    # ThickGateOx: the leg's reaches up to MS1's, to leave no narrow gap
    oxide(oxide_area([MATCHED_N, STARTUP_N]))
    band_oxide = oxide_area([STARTUP_P])
    leg_oxide = oxide_area([MATCHED_P])
    oxide(band_oxide)
    oxide(db.DBox(leg_oxide.left, leg_oxide.bottom, leg_oxide.right, band_oxide.bottom))

    # trunks: one set in the substrate ring rising to MS1's drain, one for
    # MS1's gate, and one in the leg; only the crossing tracks reach two sets
    # here, and they run on to the power-down trunks
    gap = MATCHED_N.placed[-1].right
    n_trunks = {net: [spans[0][2]] for net, spans in pins.items()}
    n_trunks[devices["MN2A"].nets[0]] = [gap + 1.0]
    n_trunks[devices["MN1"].nets[0]] = [gap + 2.5]
    n_trunks[devices["MS2"].nets[0]] = [STARTUP_N.placed[0].centre]
    for track in STARTUP_N.tracks:
        if any(x < gap for x in n_trunks.get(track.net, [])):
            fail(f"the {track.net} lane of {STARTUP_N.name} would cross the row "
                 f"{MATCHED_N.name} to reach its trunk")
    n_tracks = MATCHED_N.tracks + STARTUP_N.tracks + n_buses + crossing + STARTUP_P.tracks
    canvas.trunks(n_trunks, n_tracks, pins, TRUNK_W)

    gate = devices["MS1"].nets[1]
    gate_tracks = [track for track in STARTUP_N.tracks if track.net == gate] + s_buses
    canvas.trunks({gate: [STARTUP_P.tap_x]}, gate_tracks, {}, TRUNK_W)

    p_trunks = {devices["MP1B"].nets[0]: [MATCHED_P.placed[4].centre],
                devices["MP2B"].nets[0]: [MATCHED_P.placed[3].centre]}
    canvas.trunks(p_trunks, MATCHED_P.tracks + p_buses + crossing, {}, TRUNK_W)

    draw_power_down(devices, nmos_sides, band_sides, crossing)

    canvas.tracks_and_ports(tracks, ports)

    canvas.write(args.out)


if __name__ == "__main__":
    main()
