# ---------------------------------------------------------------------------
# follower.py   drawn output follower, sink and power-down switches
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from drawing import (PCELLS, ROOT, WELL_NET, Canvas, Track, db, fail, lane_bands, read_devices,
                     read_ports, ring_sides, snap, um)

NETLIST = ROOT / "build/xschem/follower.spice"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# One row in one ptap ring: the follower on the left with its gate strip on
# top, the sink next with its gate strip below. Metal2 lanes over the
# active carry every source and drain net along the row, and a Metal2 bus
# above and below takes each gate out.
#
# The enable capacitor lies on its side beyond the sink, so that its 20 um
# gate width fits the row's height, and the small switches stand beside it
# and above the sink. Each of their terminals runs on Metal1 to the nearest
# Metal2 track of its own net. The 100 um pull-up is longer than the row,
# so it runs along the top in an n-well of its own above the ring, and its
# drain and gate come down on Metal3 over the ring.

ROW        = ["M8", "M9"]
GATE_SIDE  = {"M8": "top", "M9": "bottom"}
LANE_ORDER = ["vdd", "out", "vss"]          # from the top of the row down
CAPACITOR  = "MEC"
PULL_UP    = "MEP"
SWITCHES   = {"MPO": "bottom", "MSW": "top", "MPF": "top", "MEN": "bottom"}   # gate side

DEVICE_GAP   = 1.0
RING_GAP     = 1.5
BUS_OFFSET   = 1.7    # gate bus from the active's edge, past the strip
BUS_W        = 1.0
TAPS         = 3      # gate taps per device, spread along the strip
CAP_GAP      = 1.2    # sink to capacitor
SWITCH_GAP   = 2.0    # capacitor's gate contact to the first switch
SWITCH_PITCH = 3.0
DIFFUSION    = 0.68   # a one-finger PCell's active beyond its gate length
WELL_GAP     = 0.3    # ring to the pull-up's well (NW.f, TGO.b)
WELL_MARGIN  = 0.62   # the PCell's n-well and oxide round the PMOS active (NW.c1)
WELL_TIE_GAP = 0.27   # pull-up's oxide to its well tie (TGO.b)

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
box, label, cuts, stack = canvas.box, canvas.label, canvas.cuts, canvas.stack

RING_NET = WELL_NET["sg13_hv_nmos"]
WELL_TIE_NET = WELL_NET["sg13_hv_pmos"]


def check(devices):
    drawn = set(ROW) | set(SWITCHES) | {CAPACITOR, PULL_UP}
    if set(devices) != drawn:
        fail(f"the floorplan and the schematic differ in {sorted(set(devices) ^ drawn)}")
    for name in ROW + list(SWITCHES) + [CAPACITOR]:
        device = devices[name]
        if WELL_NET.get(device.model) != RING_NET:
            fail(f"{name} ({device.model}) is no NMOS, and it sits in the ptap ring")
        if device.nets[3] != RING_NET:
            fail(f"{name}'s bulk is {device.nets[3]}, and the ring ties the substrate "
                 f"to {RING_NET}")
    for name in list(SWITCHES) + [CAPACITOR, PULL_UP]:
        if devices[name].ng != 1:
            fail(f"{name} has {devices[name].ng} fingers, and one is drawn")
    fingers = {name: devices[name].w / devices[name].ng for name in ROW}
    if len(set(fingers.values())) != 1:
        fail(f"the fingers differ ({fingers}); the floorplan puts both devices in one row")
    cap = devices[CAPACITOR]
    if {cap.nets[0], cap.nets[2]} != {RING_NET}:
        fail(f"{CAPACITOR}'s drain and source ({cap.nets[0]}, {cap.nets[2]}) are drawn "
             f"on the ring's {RING_NET}")
    pull_up = devices[PULL_UP]
    if pull_up.model != "sg13_hv_pmos" or pull_up.nets[2] != WELL_TIE_NET \
            or pull_up.nets[3] != WELL_TIE_NET:
        fail(f"{PULL_UP} ({pull_up.model}, source {pull_up.nets[2]}, bulk {pull_up.nets[3]}) "
             f"is drawn as a PMOS with source and well on the well tie's {WELL_TIE_NET}")


def nearest(tracks, net, low, high, up):
    """The first track of the net beyond low (going up) or high (going down)."""
    if up:
        found = [track for track in tracks if track.net == net and track.y2 > low + 0.3]
        return min(found, key=lambda track: track.y1, default=None)
    found = [track for track in tracks if track.net == net and track.y1 < high - 0.3]
    return max(found, key=lambda track: track.y2, default=None)


def column_link(x, low, high, track, up, via):
    """Metal1 from a source or drain column to a track, with Via1 onto it if asked."""
    if up:
        box("Metal1", x - 0.145, low + 0.05, x + 0.145, max(high - 0.05, track.y2 - 0.05))
    else:
        box("Metal1", x - 0.145, min(low + 0.05, track.y1 + 0.05), x + 0.145, high - 0.05)
    if not via:
        return
    track.reach(x - 0.25, x + 0.25)
    bottom = max(track.y1, low) if up else track.y1
    top = track.y2 if up else min(track.y2, high)
    cuts("Via1", x - 0.1, bottom + 0.1, x + 0.1, top - 0.1)


def metal3_drop(x1, y1, x2, y2, track):
    """Metal3 from a pad down to a Metal2 track, with Via2 onto it."""
    stack(x1, y1, x2, y2, 1, 3)
    box("Metal3", x1, track.y1, x2, y2)
    track.reach(x1, x2)
    cuts("Via2", x1 + 0.06, track.y1 + 0.1, x2 - 0.06, track.y2 - 0.1)


def place_on_side(device, left, bottom):
    """A MOS turned a quarter, its active's lower left corner at (left, bottom)."""
    cell = canvas.layout.create_cell(PCELLS[device.model], "SG13_dev",
                                     {"w": um(device.w), "l": um(device.l), "ng": device.ng})
    turn = db.DTrans(db.DTrans.R90, 0.0, 0.0)
    active = max(canvas.cell_boxes(cell, "Activ"), key=lambda item: item.area())
    active = active.transformed(turn)
    trans = db.DTrans(snap(left - active.left), snap(bottom - active.bottom)) * turn
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    strips = sorted((item.transformed(trans) for item in canvas.cell_boxes(cell, "Metal1")),
                    key=lambda item: item.bottom)
    poly = canvas.cell_boxes(cell, "GatPoly")[0].transformed(trans)
    active = max(canvas.cell_boxes(cell, "Activ"), key=lambda item: item.area()).transformed(trans)
    return active, strips, poly


def main():
    parser = argparse.ArgumentParser(description="Draw the Zamlo output follower.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    devices = read_devices([NETLIST])
    ports = read_ports(NETLIST, "follower")
    check(devices)

    # row
    placed, x = {}, 0.0
    for name in ROW:
        placed[name] = canvas.place_mos(devices[name], False, x, 0.0)
        x = placed[name].right + DEVICE_GAP
    height = placed[ROW[0]].height
    left = placed[ROW[0]].left
    sink = placed[ROW[-1]]
    inner_top = height + BUS_OFFSET + BUS_W + RING_GAP
    inner_bottom = -BUS_OFFSET - BUS_W - RING_GAP
    edge = left - RING_GAP - 1.0

    # pull-up, its well's left end on the ring's
    pull_up = devices[PULL_UP]
    well_bottom = inner_top + 1.0 + WELL_GAP
    pulled = canvas.place_mos(pull_up, False, edge + WELL_MARGIN, well_bottom + WELL_MARGIN)
    right_edge = pulled.right + WELL_MARGIN

    # source and drain lanes over the row
    row_nets = {net for name in ROW for net in (devices[name].nets[0], devices[name].nets[2])}
    row_nets = sorted(row_nets, key=lambda net: (LANE_ORDER + [net]).index(net))
    tracks, port_side = [], {}
    lanes = {}
    for net, (low, high) in zip(row_nets, lane_bands(height, len(row_nets), "top")):
        lanes[net] = Track(net, low, high, edge, edge)
        tracks.append(lanes[net])
        port_side[id(lanes[net])] = "left"
    for name in ROW:
        item = placed[name]
        for index, column in enumerate(item.columns):
            lane = lanes[item.column_net(index)]
            lane.reach(item.left, item.right)
            canvas.column_drop(column.center().x, lane.y1, lane.y2)

    # Each column carries its share of the strap's current into the lane
    # through one column of Via1, so lane, columns and cuts are checked.
    for net, lane in lanes.items():
        current = STRAP_CURRENT.get(net, 0.0)
        columns = sum(1 for name in ROW for index in range(len(placed[name].columns))
                      if placed[name].column_net(index) == net)
        cut_rows = int((lane.y2 - lane.y1 - 0.39) / 0.41 + 1)
        if (lane.y2 - lane.y1) * JMAX_METAL2 < current:
            fail(f"the {net} lane is {lane.y2 - lane.y1:.2f} um wide, too narrow for {current} mA")
        if current > columns * min(IMAX_COLUMN, cut_rows * IMAX_VIA1):
            fail(f"the {net} lane's {columns} columns cannot carry {current} mA")

    # gate strips, taps and buses of the row
    for name in ROW:
        item, side = placed[name], GATE_SIDE[name]
        strip = canvas.gate_strip(item, side)
        if side == "top":
            level = (height + BUS_OFFSET, height + BUS_OFFSET + BUS_W)
        else:
            level = (-BUS_OFFSET - BUS_W, -BUS_OFFSET)
        net = devices[name].nets[1]
        if net in lanes or any(track.net == net for track in tracks):
            fail(f"gate net {net} would be drawn in two places with nothing to join them")
        bus = Track(net, *level)
        tracks.append(bus)
        port_side[id(bus)] = "left"
        step = (item.right - item.left) / TAPS
        for index in range(TAPS):
            canvas.gate_tap(bus, item.left + (index + 0.5) * step, strip)

    # switch tracks, named by the terminal that they serve
    bottom_lane = lanes[row_nets[-1]]
    for name, terminal, low, high in (
            ("MPO", 1, height + 0.2, height + 0.8),
            ("MSW", 1, inner_top - 1.2, inner_top - 0.6),
            ("MSW", 0, bottom_lane.y2 + 0.3, bottom_lane.y2 + 1.1)):
        net = devices[name].nets[terminal]
        if any(track.net == net for track in tracks):
            continue
        track = Track(net, low, high)
        tracks.append(track)
        port_side[id(track)] = "right"

    # the ring's inner edges as Metal1 tracks of its net
    ring_top = Track(RING_NET, inner_top, inner_top + 1.0, ring_sides=("top",))
    ring_bottom = Track(RING_NET, inner_bottom - 1.0, inner_bottom, ring_sides=("bottom",))
    ring_edges = [ring_top, ring_bottom]
    links = tracks + ring_edges

    # capacitor on its side beyond the sink, gate contact at its right end
    cap = devices[CAPACITOR]
    active, strips, poly = place_on_side(cap, sink.right + CAP_GAP,
                                         (height - cap.l - DIFFUSION) / 2)
    gate_x = active.right + 0.33
    box("GatPoly", active.right + 0.18, poly.bottom, active.right + 0.48, poly.top)
    cuts("Cont", active.right + 0.25, poly.bottom + 0.1, active.right + 0.41, poly.top - 0.1)
    track = nearest(tracks, cap.nets[1], poly.bottom, poly.top, True)
    if track is None:
        fail(f"{CAPACITOR}'s gate net {cap.nets[1]} has no track above it")
    box("Metal1", active.right + 0.2, poly.bottom, active.right + 0.46, track.y2)
    track.reach(gate_x - 0.25, gate_x + 0.25)
    cuts("Via1", gate_x - 0.1, track.y1 + 0.1, gate_x + 0.1, track.y2 - 0.1)
    for strip, target in ((strips[0], ring_bottom), (strips[-1], ring_top)):
        low, high = (target.y1, strip.top) if target is ring_bottom else (strip.bottom, target.y2)
        box("Metal1", active.left + 0.1, low, active.left + 0.39, high)

    # switches: two beside the capacitor, one over the sink's left end and
    # one under the pull-up's drain
    switch_top = height - 2.0
    first = active.right + 0.48 + SWITCH_GAP
    men = devices["MEN"]
    spots = {"MPO": (sink.left + 0.45, height + BUS_OFFSET),
             "MSW": (first, switch_top - devices["MSW"].w),
             "MPF": (first + SWITCH_PITCH, switch_top - devices["MPF"].w),
             "MEN": (right_edge - 1.0 - RING_GAP - men.l - DIFFUSION, height + 1.4)}
    for name, side in SWITCHES.items():
        device = devices[name]
        item = canvas.place_mos(device, False, *spots[name])
        strip = canvas.gate_strip(item, side)
        up = side == "bottom"
        track = nearest(tracks, device.nets[1], strip[0], strip[1], side == "top")
        if track is None:
            fail(f"{name}'s gate net {device.nets[1]} has no track on its gate side")
        canvas.gate_tap(track, item.centre, strip)
        for index, column in enumerate(item.columns):
            net = item.column_net(index)
            track = nearest(links, net, column.bottom, column.top, up)
            if track is None:
                fail(f"{name}'s {net} has no track {'above' if up else 'below'} it")
            column_link(column.center().x, column.bottom, column.top, track, up,
                        track not in ring_edges)
        placed[name] = item

    # pull-up: source to the well tie, gate and drain down on Metal3
    a_bottom, a_top = pulled.y, pulled.y + pulled.height
    tie_y = a_top + WELL_MARGIN + WELL_TIE_GAP
    canvas.pcell("ntap1", {"w": um(right_edge - edge - 0.6), "l": um(1.0)}, edge + 0.3, tie_y)
    box("NWell", edge, well_bottom, right_edge, tie_y + 1.3)
    source, drain = pulled.columns
    box("Metal1", source.left - 0.065, a_bottom, source.right + 0.065, tie_y + 0.5)

    men_drain = placed["MEN"].columns[1].center().x
    track = nearest(tracks, pull_up.nets[0], -1e9, a_bottom, False)
    if track is None:
        fail(f"{PULL_UP}'s drain net {pull_up.nets[0]} has no track below it")
    box("Metal1", men_drain - 0.25, a_bottom, drain.right, a_top)
    metal3_drop(men_drain - 0.25, a_bottom, men_drain + 0.25, a_top, track)

    tab = men_drain - 3.5
    box("GatPoly", tab, a_top + 0.18, tab + 1.0, a_top + 0.48)
    cuts("Cont", tab + 0.1, a_top + 0.25, tab + 0.26, a_top + 0.41)
    box("Metal1", tab, a_top + 0.2, tab + 1.0, a_top + 0.58)
    track = nearest(tracks, pull_up.nets[1], -1e9, a_bottom, False)
    if track is None:
        fail(f"{PULL_UP}'s gate net {pull_up.nets[1]} has no track below it")
    metal3_drop(tab + 0.5, a_top + 0.2, tab + 1.0, a_top + 0.58, track)

    # well tie down to its net's lane at the left end
    track = nearest(tracks, WELL_TIE_NET, -1e9, a_bottom, False)
    if track is None:
        fail(f"the well tie's {WELL_TIE_NET} has no track below it")
    metal3_drop(source.right + 0.4, tie_y + 0.1, source.right + 1.2, tie_y + 0.9, track)

    # substrate ties; the lane of the ring's net joins the ring at its right side
    ring = ring_sides(db.DBox(edge + 1.0, inner_bottom, right_edge - 1.0, inner_top))
    canvas.draw_ties(ring, "ptap1")
    canvas.ring_metal(ring)
    if RING_NET in lanes:
        lanes[RING_NET].ring_sides = ("right",)
    canvas.tie_tracks(ring, RING_NET, tracks)

    oxide = db.DBox(edge + 1.3, inner_bottom + 0.3, right_edge - 1.3, inner_top - 0.3)
    box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # ports on Metal2 at the ring's left or right edge
    for track in tracks:
        side = port_side[id(track)]
        if track.net in ports:
            track.reach(*((edge, edge) if side == "left" else (right_edge, right_edge)))
        box("Metal2", track.x1, track.y1, track.x2, track.y2)
    for port in ports:
        track = next((track for track in tracks if track.net == port), None)
        if track is None:
            fail(f"port {port} has no drawn track")
        x = edge + 0.5 if port_side[id(track)] == "left" else right_edge - 0.5
        label("Metal2", port, x, (track.y1 + track.y2) / 2)

    canvas.write(args.out)


if __name__ == "__main__":
    main()
