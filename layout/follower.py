# ---------------------------------------------------------------------------
# follower.py   drawn output follower and its sink
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from drawing import (ROOT, WELL_NET, Canvas, Track, db, fail, lane_bands, read_devices,
                     read_ports, ring_sides)

NETLIST = ROOT / "build/xschem/follower.spice"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# One row in one ptap ring: the follower on the left with its gate strip on
# top, the sink on the right with its gate strip below. Metal2 lanes over
# the active carry every source and drain net along the row, and a Metal2
# bus above and below takes each gate out to the ring's left edge.

ROW        = ["M8", "M9"]
GATE_SIDE  = {"M8": "top", "M9": "bottom"}
LANE_ORDER = ["vdd", "out", "vss"]          # from the top of the row down

DEVICE_GAP = 1.0
RING_GAP   = 1.5
BUS_OFFSET = 1.7     # gate bus from the active's edge, past the strip
BUS_W      = 1.0
TAPS       = 3       # gate taps per device, spread along the strip

# Electromigration
# SG13G2 Process Specification (Rev. 1.2), section 2.15 (Maximum Current Densities,
# 11 years at 105 C): Metal1 1 mA/um above 0.36 um, Metal2 2 mA/um above
# 0.3 um, 0.36 mA in a Metal1 line of 0.16 to 0.36 um (the PCell's
# columns), Via1 0.4 mA a cut. The figures hold at 105 C, so they cover
# 85 C. vdd and out must carry 1 mA DC, and vss the sink's 0.6 mA with margin.
STRAP_CURRENT = {"vdd": 1.0, "out": 1.0, "vss": 1.0}   # mA
JMAX_METAL2   = 2.0                                    # mA/um
IMAX_COLUMN   = 0.36                                   # mA, narrow Metal1
IMAX_VIA1     = 0.4                                    # mA a cut

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

canvas = Canvas("follower")
box, label, cuts = canvas.box, canvas.label, canvas.cuts


def check(devices):
    if set(devices) != set(ROW):
        fail(f"the floorplan and the schematic differ in {sorted(set(devices) ^ set(ROW))}")
    fingers = {name: devices[name].w / devices[name].ng for name in ROW}
    for name in ROW:
        device = devices[name]
        if device.model not in WELL_NET or WELL_NET[device.model] != "vss":
            fail(f"{name} ({device.model}) is no NMOS, and the row sits in a ptap ring")
        if device.nets[3] != "vss":
            fail(f"{name}'s bulk is {device.nets[3]}, and the ring ties the substrate to vss")
    if len(set(fingers.values())) != 1:
        fail(f"the fingers differ ({fingers}); the floorplan puts both devices in one row")


def main():
    parser = argparse.ArgumentParser(description="Draw the Zamlo output follower.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    devices = read_devices([NETLIST])
    ports = read_ports(NETLIST, "follower")
    check(devices)

    # devices
    placed, x = {}, 0.0
    for name in ROW:
        placed[name] = canvas.place_mos(devices[name], False, x, 0.0)
        x = placed[name].right + DEVICE_GAP
    height = placed[ROW[0]].height
    left, right = placed[ROW[0]].left, placed[ROW[-1]].right

    # ring, round the row and both gate buses
    extent = db.DBox(left, -BUS_OFFSET - BUS_W, right, height + BUS_OFFSET + BUS_W)
    ring = ring_sides(extent.enlarged(RING_GAP, RING_GAP))
    edge = ring["left"].left

    # source and drain lanes
    nets = {net for device in devices.values() for net in (device.nets[0], device.nets[2])}
    nets = sorted(nets, key=lambda net: (LANE_ORDER + [net]).index(net))
    lanes = {net: band for net, band in zip(nets, lane_bands(height, len(nets), "top"))}
    spans = {net: [edge, edge] for net in nets}
    for item in placed.values():
        for index, column in enumerate(item.columns):
            net = item.column_net(index)
            low, high = lanes[net]
            spans[net][1] = max(spans[net][1], item.right)
            middle = column.center().x
            canvas.column_drop(middle, low, high)

    # Each column carries its share of the strap's current into the lane
    # through one column of Via1, so lane, columns and cuts are checked.
    for net, (low, high) in lanes.items():
        current = STRAP_CURRENT.get(net, 0.0)
        columns = sum(1 for item in placed.values()
                      for index in range(len(item.columns)) if item.column_net(index) == net)
        cut_rows = int((high - low - 0.39) / 0.41 + 1)
        if (high - low) * JMAX_METAL2 < current:
            fail(f"the {net} lane is {high - low:.2f} um wide, too narrow for {current} mA")
        if current > columns * min(IMAX_COLUMN, cut_rows * IMAX_VIA1):
            fail(f"the {net} lane's {columns} columns cannot carry {current} mA")
        box("Metal2", spans[net][0], low, spans[net][1], high)

    # gate strips, taps and buses
    buses = {}
    for name in ROW:
        item, side = placed[name], GATE_SIDE[name]
        strip = canvas.gate_strip(item, side)
        if side == "top":
            bus = (height + BUS_OFFSET, height + BUS_OFFSET + BUS_W)
        else:
            bus = (-BUS_OFFSET - BUS_W, -BUS_OFFSET)
        net = devices[name].nets[1]
        if net in lanes or (net in buses and buses[net] != bus):
            fail(f"gate net {net} would be drawn in two places with nothing to join them")
        buses[net] = bus
        step = (item.right - item.left) / TAPS
        for index in range(TAPS):
            middle = item.left + (index + 0.5) * step
            canvas.gate_tap(Track(net, *bus), middle, strip)
        box("Metal2", edge, bus[0], item.right, bus[1])

    # substrate ties; the vss lane joins the ring at its right side
    canvas.draw_ties(ring, "ptap1")
    canvas.ring_metal(ring)
    if "vss" in lanes:
        low, high = lanes["vss"]
        side = ring["right"]
        box("Metal2", spans["vss"][1], low, side.right, high)
        cuts("Via1", side.left + 0.1, low + 0.1, side.right - 0.1, high - 0.1)

    oxide = db.DBox(left, -1.2, right, height + 1.2).enlarged(0.62, 0.62)
    box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # ports on Metal2 at the ring's left edge
    tracks = {**lanes, **buses}
    for port in ports:
        if port not in tracks:
            fail(f"port {port} has no drawn track")
        low, high = tracks[port]
        label("Metal2", port, edge + 0.5, (low + high) / 2)

    canvas.write(args.out)


if __name__ == "__main__":
    main()
