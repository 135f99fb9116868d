#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chop.py   types out the chopped first-stage sheets
# ---------------------------------------------------------------------------
# Usage: python3 xschem/gen/chop.py xschem
# stage1_chop.sch, chop1.sch and chop2.sch are this script's output.
import sys

from stage1 import pair_and_mirror, start

SWITCH_PORTS = {
    "chop1": ["inp", "inn", "ga", "gb"],
    "chop2": ["x", "y", "g", "o1"],
}


def stage1_chop(path):
    s = start("stage1_chop.sch  PMOS pair and NMOS mirror, drains open for CH2", "chop.py",
              [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ga"), ("ipin", "gb"),
               ("ipin", "vbp"), ("iopin", "x"), ("iopin", "y"), ("ipin", "g")])
    pair_and_mirror(s, "ga", "gb", "x", "y", "g")
    s.text("Sizes as stage1. The mirror's diode connection and o1 are\n"
           "made by CH2 from x and y, so the pair's and the mirror's\n"
           "errors change sign at each swap.", -560, 760)
    s.write(path)


def chopper(path, cell, title, devices, w, l, ng, reason):
    nets = [("iopin", "vss")] + [("iopin", net) for net in SWITCH_PORTS[cell]]
    s = start(title, "chop.py", nets + [("ipin", "p1"), ("ipin", "p2")])
    for index, (name, top, gate, bottom) in enumerate(devices):
        s.mos("nmos", 280 * index, 120, name, w, l, ng, top, gate, bottom, "vss")
    s.text(reason, -560, 300)
    s.write(path)


def chop1(path):
    chopper(path, "chop1", "chop1.sch  input chopper CH1 at the pair's gates",
            [("MS1", "inp", "p1", "ga"), ("MS2", "inn", "p1", "gb"),
             ("MS3", "inp", "p2", "gb"), ("MS4", "inn", "p2", "ga")],
            "11u", "0.45u", 4,
            "11 um / 0.45 um in four fingers: 285 Ohm at 0.95 V with\n"
            "the gate at 3.0 V (ss, 85 C), where it peaks, against 300 Ohm\n"
            "for the two switches' thermal noise (3.5 nV/rtHz). A wider\n"
            "switch injects more charge, which raises the chopped offset\n"
            "and the ripple.")


def chop2(path):
    chopper(path, "chop2", "chop2.sch  chopper CH2 between the drains and the mirror",
            [("MS1", "y", "p1", "g"), ("MS2", "x", "p1", "o1"),
             ("MS3", "x", "p2", "g"), ("MS4", "y", "p2", "o1")],
            "2u", "0.45u", 1,
            "2 um / 0.45 um: its channel charge lands on o1, the Miller\n"
            "node, at every swap, so it is kept small. It carries no DC\n"
            "current. 2.5 kOhm at the mirror's 1.37 V (ss, 3.0 V, 85 C)\n"
            "with the drains' 0.3 pF puts a pole near 210 MHz, well above\n"
            "the crossover.")


if __name__ == "__main__":
    folder = sys.argv[1]
    stage1_chop(f"{folder}/stage1_chop.sch")
    chop1(f"{folder}/chop1.sch")
    chop2(f"{folder}/chop2.sch")
