# ---------------------------------------------------------------------------
# divider.py   drawn feedback divider from rsil units
# ---------------------------------------------------------------------------

import argparse
from dataclasses import dataclass
from pathlib import Path

from drawing import ROOT, Canvas, db, fail, read_devices, read_ports, ring_sides, um

NETLIST = ROOT / "build/xschem/divider.spice"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# One row of like units, every one drawn the same way round (first end at
# the bottom), with a dummy at each end. Ten units have no middle one, so
# the lower unit R10 sits half a pitch right of their centroid.
#
# With a linear gradient R_i = R0 (1 + g x_i) and x_i in pitches from that
# centroid (the x_i add up to zero), the ratio R10 / (R1 + ... + R10) is
# exactly (1 + g x10) / 10, and x10 = 0.5 moves it by 20 log10(1 + 0.5 g),
# about 4.34 g dB. A shift of 0.01 dB takes g = 2.3e-3 per pitch, which is
# 1150 ppm/um at the 2 um pitch, and 10 ppm/um moves the ratio by 0.0001 dB.

DUMMY = None
ROW = [DUMMY, "R1", "R2", "R3", "R4", "R5", "R10", "R6", "R7", "R8", "R9", DUMMY]

GAP         = 1.0    # between units, wide enough for a Metal3 strap over it
STRAP_W     = 0.6    # Metal3 straps from the top channel to the bottom one
TRACK_W     = 0.5    # Metal2 tracks in the channels
TRACK_PITCH = 1.0
TRACK_SPACE = 0.5    # between two tracks that share a channel row
RING_GAP    = 1.0    # keeps the ring's pSD clear of the heads (Rsil.d)

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

canvas = Canvas("divider")
box, label, cuts, stack = canvas.box, canvas.label, canvas.cuts, canvas.stack


@dataclass
class Track:
    net: str
    side: str
    x1: float
    x2: float
    row: int = 0
    y1: float = 0.0
    y2: float = 0.0


def check_units(devices):
    drawn = {name for name in ROW if name}
    if set(devices) != drawn:
        fail(f"the floorplan and the schematic differ in {sorted(set(devices) ^ drawn)}")
    units = [devices[name] for name in ROW if name]
    first = units[0]
    for unit in units:
        if unit.model != "rsil":
            fail(f"{unit.name} is a {unit.model}; the row holds rsil units only")
        if (unit.w, unit.l) != (first.w, first.l):
            fail(f"{unit.name} is {unit.w} x {unit.l} um and {first.name} "
                 f"{first.w} x {first.l} um; the row holds like units only")
        if unit.bends:
            fail(f"{unit.name} has b={unit.bends}; only straight units are drawn")
        if unit.nets[2] != first.nets[2]:
            fail(f"{unit.name}'s bulk {unit.nets[2]} differs from {first.name}'s "
                 f"{first.nets[2]}; the row has one tie ring")
        for net in unit.nets[:2]:
            if net == first.nets[2]:
                fail(f"{unit.name} ends on the bulk net {net}, which the row does not reach")
    return first


def pack(tracks, side):
    """Channel rows for the side's tracks, sharing a row where they do not overlap."""
    ends = []
    for track in sorted((track for track in tracks if track.side == side),
                        key=lambda track: track.x1):
        for row, end in enumerate(ends):
            if track.x1 > end + TRACK_SPACE:
                break
        else:
            row = len(ends)
            ends.append(0.0)
        ends[row] = track.x2
        track.row = row
    return len(ends)


def main():
    parser = argparse.ArgumentParser(description="Draw the Zamlo feedback divider.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    devices = read_devices([NETLIST])
    ports = read_ports(NETLIST, "divider")
    first = check_units(devices)
    bulk = first.nets[2]
    pitch = first.w + GAP

    # units
    # The kit's rsil PCell draws a straight body of exactly l, which is the
    # length that Magic extracts and netgen compares.
    heads = {}        # net: [(x1, x2, side)]
    dummy_pads = []   # (x1, x2, side)
    pads = None
    for index, name in enumerate(ROW):
        x = index * pitch
        cell = canvas.pcell("rsil", {"w": um(first.w), "l": um(first.l)}, x, 0)
        if pads is None:
            pads = sorted(canvas.cell_boxes(cell, "Metal1"), key=lambda item: item.bottom)
        for side, pad in zip(("bottom", "top"), pads):
            span = (x + pad.left, x + pad.right, side)
            if name is None:
                dummy_pads.append(span)
            else:
                heads.setdefault(devices[name].nets[0 if side == "bottom" else 1],
                                 []).append(span)
    for port in ports:
        if port not in heads and port != bulk:
            fail(f"port {port} meets no unit")

    # straps
    # Every joint runs from one unit's top to another's bottom, because the
    # units all point one way. Each strap takes the free gap that keeps its
    # net's tracks shortest, and nets with the longest reach choose last.
    gaps = [index * pitch + first.w + GAP / 2 for index in range(len(ROW) - 1)]
    straps = {}
    crossing = [net for net, spans in heads.items()
                if {span[2] for span in spans} == {"bottom", "top"}]

    def reach(net):
        centres = [(span[0] + span[1]) / 2 for span in heads[net]]
        return max(centres) - min(centres)

    for net in sorted(crossing, key=reach):
        free = [x for x in gaps if x not in straps.values()]
        if not free:
            fail(f"no gap is left for the strap of {net}")
        straps[net] = min(free, key=lambda x: sum(abs(x - (span[0] + span[1]) / 2)
                                                  for span in heads[net]))

    # channel tracks, one for each net and side
    tracks = []
    for net, spans in heads.items():
        for side in ("bottom", "top"):
            own = [span for span in spans if span[2] == side]
            if not own:
                continue
            x1, x2 = min(span[0] for span in own), max(span[1] for span in own)
            if net in straps:
                x1 = min(x1, straps[net] - STRAP_W / 2)
                x2 = max(x2, straps[net] + STRAP_W / 2)
            tracks.append(Track(net, side, x1, x2))
    rows = {side: pack(tracks, side) for side in ("bottom", "top")}
    for track in tracks:
        if track.side == "bottom":
            track.y2 = pads[0].bottom - 0.5 - track.row * TRACK_PITCH
            track.y1 = track.y2 - TRACK_W
        else:
            track.y1 = pads[1].top + 0.5 + track.row * TRACK_PITCH
            track.y2 = track.y1 + TRACK_W
        box("Metal2", track.x1, track.y1, track.x2, track.y2)

    # heads down or up to their tracks
    for net, spans in heads.items():
        for x1, x2, side in spans:
            track = next(track for track in tracks if track.net == net and track.side == side)
            pad = pads[0] if side == "bottom" else pads[1]
            box("Metal1", x1, min(pad.bottom, track.y1), x2, max(pad.top, track.y2))
            cuts("Via1", x1 + 0.1, track.y1 + 0.1, x2 - 0.1, track.y2 - 0.1)

    for net, x in straps.items():
        own = [track for track in tracks if track.net == net]
        box("Metal3", x - STRAP_W / 2, min(track.y1 for track in own),
            x + STRAP_W / 2, max(track.y2 for track in own))
        for track in own:
            cuts("Via2", x - STRAP_W / 2 + 0.1, track.y1 + 0.1,
                 x + STRAP_W / 2 - 0.1, track.y2 - 0.1)

    # tie ring on the bulk net round the row and both channels
    bottom = pads[0].bottom - 0.5 - max(rows["bottom"] - 1, 0) * TRACK_PITCH - TRACK_W
    top = pads[1].top + 0.5 + max(rows["top"] - 1, 0) * TRACK_PITCH + TRACK_W
    inner = db.DBox(-RING_GAP, bottom - RING_GAP, len(ROW) * pitch - GAP + RING_GAP,
                    top + RING_GAP)
    sides = ring_sides(inner)
    canvas.draw_ties(sides, "ptap1")
    canvas.ring_metal(sides)

    # dummies shorted to the ring at both ends, so that LVS drops them
    for x1, x2, side in dummy_pads:
        pad = pads[0] if side == "bottom" else pads[1]
        ring = sides[side]
        box("Metal1", x1, min(pad.bottom, ring.top), x2, max(pad.top, ring.bottom))

    # free gaps get a grounded Metal3 line too, so that every unit has
    # Metal3 over the gaps on both sides
    for x in gaps:
        if x in straps.values():
            continue
        for ring in (sides["bottom"], sides["top"]):
            stack(x - STRAP_W / 2, ring.bottom, x + STRAP_W / 2, ring.top, 1, 3)
        box("Metal3", x - STRAP_W / 2, sides["bottom"].bottom,
            x + STRAP_W / 2, sides["top"].top)

    # port labels, on a track or on the ring
    for port in ports:
        if port == bulk:
            ring = sides["left"]
            label("Metal1", port, ring.center().x, ring.center().y)
            continue
        track = next(track for track in tracks if track.net == port)
        label("Metal2", port, (track.x1 + track.x2) / 2, (track.y1 + track.y2) / 2)

    canvas.write(args.out)


if __name__ == "__main__":
    main()
