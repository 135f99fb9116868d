#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stage1.py   types out the stage1 schematic
# ---------------------------------------------------------------------------
# Usage: python3 xschem/gen/stage1.py xschem
# xschem/stage1.sch is this script's output. Change sizes here and
# rerun it (make schematics); a test holds the committed sheet to it.
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.texts, self.lines, self.wires, self.cells = [], [], [], []
        self.labels = 0

    def text(self, body, x, y, size=0.25):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        flip = 1 if right else 0
        self.cells.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, kind, x, y, net, number):
        flip = 1 if kind == "iopin" else 0
        self.cells.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} "
                          f"{{name=p{number} lab={net} sim_pinnumber={number}}}")

    def mos(self, kind, x, y, name, w, l, ng, top, gate, bottom, bulk,
            top_wire=False, bottom_wire=False):
        # top pin is D for nmos, S for pmos
        self.cells.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 "
                          f"model=sg13_hv_{kind} spiceprefix=X}}")
        self.wire(x + 20, y - 30, x + 20, y - 50, top)
        if not top_wire:
            self.label(x + 20, y - 50, top)
        self.wire(x + 20, y + 30, x + 20, y + 50, bottom)
        if not bottom_wire:
            self.label(x + 20, y + 50, bottom)
        self.wire(x - 20, y, x - 40, y, gate)
        self.label(x - 40, y, gate)
        self.wire(x + 20, y, x + 100, y, bulk)
        self.label(x + 100, y, bulk, right=True)

    def rail(self, xs, y, net):
        self.wire(xs[0] + 20, y, xs[-1] + 20, y, net)
        self.label(xs[0] + 20, y, net)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER)
            for line in self.lines + self.texts + self.wires + self.cells:
                handle.write(line + "\n")


def start(title, script, ports_list, width=1500):
    """A sheet with its title rule, the script that types it out and its ports."""
    sheet = Sheet()
    sheet.lines.append(f"L 4 -560 -260 {width} -260 {{}}")
    sheet.text(title, -560, -300, 0.4)
    sheet.text(f"typed out by xschem/gen/{script}", -560, -240, 0.2)
    ports(sheet, ports_list)
    return sheet


def ports(sheet, entries, x=-520, y=-60, step=40):
    for number, (kind, net) in enumerate(entries, start=1):
        sheet.port(kind, x, y + (number - 1) * step, net, number)


def pair_and_mirror(s, gate_a, gate_b, drain_a, drain_b, mirror_gate):
    # tail source
    s.mos("pmos", 400, -120, "MT", "300u", "1u", 30, "vdd", "vbp", "tail", "vdd",
          bottom_wire=True)
    s.wire(420, -70, 420, 70, "tail")
    s.text("tail, 15 x bias PMOS, 300 uA", 560, -140)

    # input pair, A side
    xs = [0, 280, 560, 840]
    y = 120
    s.rail(xs, y - 50, "tail")
    s.rail(xs, y + 50, drain_a)
    for index, x in enumerate(xs, start=1):
        s.mos("pmos", x, y, f"MA{index}", "260u", "2u", 26, "tail", gate_a, drain_a, "vdd",
              top_wire=True, bottom_wire=True)
    s.text("pair unit, 4 a side, common centroid ABBA/BAAB.\n"
           "1040 um a side at 0.15 uA/um, gm/ID about 11\n"
           "(moderate inversion), 2080 um2 a side: its 1/f\n"
           "share is about 19.5 nV/rtHz at 1 kHz, worst corner.\n"
           "Bulk at vdd: the body effect raises Vsg, so the pair\n"
           "keeps its Vsd at the input's low peak (sf, bcs, 85 C).", 1040, 60)

    # input pair, B side
    y = 360
    s.rail(xs, y - 50, "tail")
    s.rail(xs, y + 50, drain_b)
    for index, x in enumerate(xs, start=1):
        s.mos("pmos", x, y, f"MB{index}", "260u", "2u", 26, "tail", gate_b, drain_b, "vdd",
              top_wire=True, bottom_wire=True)
    s.text("pair unit, as MA1 to MA4", 1040, 340)

    # mirror load
    y = 600
    s.wire(xs[0] + 20, y - 50, xs[1] + 20, y - 50, drain_b)
    s.label(xs[0] + 20, y - 50, drain_b)
    s.wire(xs[2] + 20, y - 50, xs[3] + 20, y - 50, drain_a)
    s.label(xs[2] + 20, y - 50, drain_a)
    s.rail(xs, y + 50, "vss")
    devices = [("MC1", drain_b), ("MC2", drain_b), ("MD1", drain_a), ("MD2", drain_a)]
    for x, (name, drain) in zip(xs, devices):
        s.mos("nmos", x, y, name, "60u", "16u", 2, drain, mirror_gate, "vss", "vss",
              top_wire=True, bottom_wire=True)
    s.text("mirror unit, 2 a side, interdigitated.\n"
           "L of 16 um halves its 1/f share (I/L^2) to about\n"
           "8.5 nV/rtHz. W/L kept at 3.75 holds Vgs, so the pair\n"
           "keeps 0.59 V of Vsd at sf, bcs, 3.0 V, 85 C.", 1040, 560)


def stage1(path):
    s = start("stage1.sch  PMOS input pair with NMOS mirror load", "stage1.py",
              [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"),
               ("ipin", "inn"), ("ipin", "vbp"), ("opin", "o1")])
    pair_and_mirror(s, "inp", "inn", "o1", "d1", "d1")
    s.write(path)


if __name__ == "__main__":
    folder = sys.argv[1]
    stage1(f"{folder}/stage1.sch")
