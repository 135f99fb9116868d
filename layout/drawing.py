# ---------------------------------------------------------------------------
# drawing.py   drawing primitives shared by the block scripts
# ---------------------------------------------------------------------------
# Kit layers and cut rules, the netlist reader, and a canvas that draws
# boxes, cut arrays, via stacks, labels, the kit's PCells, transistors with
# their gate strips, and tie rings. Every block script in layout/ imports
# it; none of them routes, and the floorplan stays in each block's script.

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(sys.argv[0]).name

if "PDK_ROOT" not in os.environ:
    sys.exit(f"{SCRIPT}: PDK_ROOT is not set")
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
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
          "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = {"Cont": (0.16, 0.20), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22),
          "Via3": (0.19, 0.22), "Via4": (0.19, 0.22), "TopVia1": (0.42, 0.42)}

PCELLS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV",
          "cap_cmim": "cmim", "rppd": "rppd", "rsil": "rsil"}
WELL_NET = {"sg13_hv_pmos": "vdd", "sg13_hv_nmos": "vss"}
TERMINALS = {"sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "cap_cmim": 2, "rppd": 3, "rsil": 3}


def fail(message):
    sys.exit(f"{SCRIPT}: {message}")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
# Every size and every terminal's net comes from the netlisted schematic, so
# that a slip in the schematic reaches the GDS.

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def microns(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munp]?)", text.lower())
    if not match:
        fail(f"the size {text!r} is not read")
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


def read_devices(paths):
    """The kit devices of the netlists, by name; anything else stops the script."""
    devices = {}
    for path in paths:
        if not path.is_file():
            fail(f"{path} is missing")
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
                fail(f"{path.name}: {fields[0]} is no kit device and is not drawn")
            params = dict(item.split("=", 1) for item in fields if "=" in item)
            plain = [item for item in fields[1:] if "=" not in item]
            name, model = fields[0][1:], plain[-1]
            if model not in PCELLS or len(plain) - 1 != TERMINALS[model]:
                fail(f"{fields[0]} ({model}) is not drawn")
            if int(params.get("m", "1")) != 1:
                fail(f"{fields[0]} has m={params['m']}, which is not drawn")
            if name in devices:
                fail(f"{fields[0]} is listed twice")
            devices[name] = Device(name, model, plain[:-1], microns(params["w"]),
                                   microns(params["l"]), int(params.get("ng", "1")),
                                   int(params.get("b", "0")))
    return devices


def row_device(devices, names, index, row):
    """The device at a place in a row; None there is a dummy of its neighbour.

    A dummy is a two-finger copy of its inner neighbour's finger, with no
    nets, so that its columns and gate all go to its well's net.
    """
    if names[index]:
        return devices[names[index]]
    twin = devices[names[1] if index == 0 else names[index - 1]]
    return Device(f"{row}_dummy{index}", twin.model, [], 2 * twin.w / twin.ng, twin.l, 2)


def read_ports(path, cell):
    """The port names of the subcircuit, in the schematic's order."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M)
    if not match:
        fail(f"{path.name} holds no subcircuit {cell}")
    return match.group(1).split()


def um(value):
    return f"{value:.4g}u"


def lane_bands(height, count, side):
    """Bands of count lanes over an active of this height, from its gate side.

    The first band lies nearest the gate strip, on the side named, and every
    band keeps 0.25 um from the active's ends and 0.5 um from the next.
    """
    size = (height - 0.5 - 0.5 * (count - 1)) / count
    bands = []
    for index in range(count):
        low = 0.25 + index * (size + 0.5)
        bands.append((low, low + size) if side == "bottom" else
                     (height - low - size, height - low))
    return bands


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# A Metal2 strap along x that grows to every point it must reach.

@dataclass
class Track:
    net: str
    y1: float
    y2: float
    x1: float = 1e9
    x2: float = -1e9
    ring_sides: tuple = ()    # sides of a tie ring that the track reaches

    def reach(self, x1, x2):
        self.x1, self.x2 = min(self.x1, x1), max(self.x2, x2)


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

class Canvas:
    """One top cell and the primitives that draw into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))

    def cuts(self, layer, x1, y1, x2, y2):
        """A centred array of cuts filling the box, at the kit's pitch."""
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
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal from level low to level high over the box, with the vias between."""
        for metal in METALS[low - 1:high]:
            self.box(metal, x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(f"Via{level}", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def cell_boxes(self, cell, layer):
        found = []
        shapes = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not shapes.at_end():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return sorted(found, key=lambda item: item.left)

    def trunk(self, x, low, high, width, tracks):
        """A Metal3 trunk along y, with Via2 down to each of its net's tracks."""
        self.box("Metal3", x - width / 2, low, x + width / 2, high)
        for track in tracks:
            track.reach(x - width / 2, x + width / 2)
            self.cuts("Via2", x - width / 2 + 0.1, track.y1 + 0.1,
                      x + width / 2 - 0.1, track.y2 - 0.1)

    def trunks(self, trunks, tracks, pins, width):
        """Trunks of each net at the x positions given, spanning its tracks and pins.

        pins holds, by net, the (y1, y2, ...) spans of pads that a trunk must
        reach. A net with tracks in several places and no trunk stops the
        script, unless every one of them is tied to a ring.
        """
        for net in set(pins) - set(trunks):
            fail(f"net {net} has a pad but no trunk")
        for net in {track.net for track in tracks} - set(trunks):
            own = [track for track in tracks if track.net == net]
            if len(own) > 1 and not all(track.ring_sides for track in own):
                fail(f"net {net} is drawn in {len(own)} places with no trunk")
        for net, xs in trunks.items():
            own = [track for track in tracks if track.net == net]
            spans = [(track.y1, track.y2) for track in own] + \
                    [(pin[0], pin[1]) for pin in pins.get(net, [])]
            if len(spans) < 2:
                fail(f"the {net} trunk joins nothing")
            low, high = min(span[0] for span in spans), max(span[1] for span in spans)
            for x in xs:
                self.trunk(x, low, high, width, own)

    def column_drop(self, x, y1, y2):
        """A source or drain column's Metal1 over a lane from y1 to y2, with Via1 onto it."""
        self.box("Metal1", x - 0.145, y1 + 0.05, x + 0.145, y2 - 0.05)
        self.cuts("Via1", x - 0.1, y1 + 0.1, x + 0.1, y2 - 0.1)

    def gate_tap(self, bus, x, strip):
        """Metal1 from a gate strip to its bus, with Via1 onto the bus."""
        bus.reach(x - 0.25, x + 0.25)
        self.box("Metal1", x - 0.25, min(strip[0], bus.y1), x + 0.25, max(strip[1], bus.y2))
        self.cuts("Via1", x - 0.2, bus.y1 + 0.1, x + 0.2, bus.y2 - 0.1)

    def ring_metal(self, sides):
        for side in sides.values():
            self.box("Metal1", side.left, side.bottom, side.right, side.top)

    def tie_tracks(self, sides, net, tracks):
        """Via1 from each track of the ring's net down to the sides that it names."""
        for track in tracks:
            for name in track.ring_sides if track.net == net else ():
                side = sides[name]
                track.reach(side.left, side.right)
                self.cuts("Via1", side.left + 0.1, track.y1 + 0.1,
                          side.right - 0.1, track.y2 - 0.1)

    def well(self, sides):
        """NWell over a well-tie ring and all that it holds."""
        area = db.DBox()
        for side in sides.values():
            area += side
        area = area.enlarged(0.3, 0.3)
        self.box("NWell", area.left, area.bottom, area.right, area.top)

    def tracks_and_ports(self, tracks, ports):
        """Every track on Metal2, and each port labelled on its net's first track."""
        for track in tracks:
            self.box("Metal2", track.x1, track.y1, track.x2, track.y2)
        for port in ports:
            track = next((track for track in tracks if track.net == port), None)
            if track is None:
                fail(f"port {port} has no drawn track")
            self.label("Metal2", port, track.x1 + 0.5, (track.y1 + track.y2) / 2)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)

    # -----------------------------------------------------------------------
    # Transistors
    # -----------------------------------------------------------------------

    def place_mos(self, device, dummy, x, y):
        cell = self.pcell(PCELLS[device.model], {"w": um(device.w), "l": um(device.l),
                                                 "ng": device.ng}, x, y)
        shift = db.DTrans(x, y)
        columns = [item.transformed(shift) for item in self.cell_boxes(cell, "Metal1")]
        fingers = [item.transformed(shift) for item in self.cell_boxes(cell, "GatPoly")]
        return Placed(device, dummy, y, columns, fingers, columns[0].height())

    def gate_strip(self, placed, side):
        """Gates joined by a poly bar past the active, contacted along its length.

        Returns the strip's Metal1 span in y. A dummy's strip also runs over
        its source and drain columns, which it ties together.
        """
        sign = 1 if side == "top" else -1
        edge = placed.y + placed.height if side == "top" else placed.y

        def level(offset):
            return edge + sign * offset

        left, right = placed.fingers[0].left, placed.fingers[-1].right
        self.box("GatPoly", left, level(0.18), right, level(0.48))
        self.cuts("Cont", left + 0.1, min(level(0.25), level(0.41)),
                  right - 0.1, max(level(0.25), level(0.41)))
        self.box("Metal1", left, level(0.2), right, level(0.46))
        if placed.dummy:
            self.box("Metal1", placed.left, level(0.2), placed.right, level(0.46))
            for column in placed.columns:
                self.box("Metal1", column.left, level(0), column.right, level(0.3))
        return min(level(0.2), level(0.46)), max(level(0.2), level(0.46))

    # -----------------------------------------------------------------------
    # Tie rings
    # -----------------------------------------------------------------------

    def draw_ties(self, sides, tap):
        """ptap1 or ntap1 pieces along the ring's sides and rungs.

        Side pieces and rungs stop 0.3 um short, or the contacts of abutting
        pieces come too close (Cnt.b); one pSD then covers the gaps (pSD.b).
        """
        for name, side in sides.items():
            piece = side
            if name in ("left", "right"):
                piece = side.enlarged(0, -0.3)
            elif name.startswith("rung"):
                piece = side.enlarged(-0.3, 0)
            self.pcell(tap, {"w": um(piece.width()), "l": um(piece.height())},
                       piece.left, piece.bottom)
            if tap == "ptap1":
                implant = side.enlarged(0.03, 0.03)
                self.box("pSD", implant.left, implant.bottom, implant.right, implant.top)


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
        """Column 0 is a source; a dummy's columns all sit on its well's net."""
        if self.dummy:
            return WELL_NET[self.device.model]
        drain, _, source, _ = self.device.nets
        return source if index % 2 == 0 else drain


def ring_sides(inner, rungs=()):
    """The four 1 um sides of a tie ring round the box, and rungs across it."""
    x1, y1, x2, y2 = inner.left - 1, inner.bottom - 1, inner.right + 1, inner.top + 1
    sides = {"bottom": db.DBox(x1, y1, x2, y1 + 1), "top": db.DBox(x1, y2 - 1, x2, y2),
             "left": db.DBox(x1, y1 + 1, x1 + 1, y2 - 1),
             "right": db.DBox(x2 - 1, y1 + 1, x2, y2 - 1)}
    for index, y in enumerate(rungs):
        sides[f"rung{index}"] = db.DBox(x1 + 1, y, x2 - 1, y + 1)
    return sides
