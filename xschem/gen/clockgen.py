#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clockgen.py   types out the clockgen schematic
# ---------------------------------------------------------------------------
# Usage: python3 xschem/gen/clockgen.py xschem
# xschem/clockgen.sch is this script's output. Change sizes here and
# rerun it (make schematics); a test holds the committed sheet to it.
import sys

from stage1 import start

ROW = 140


def note(sheet, x, y, body):
    sheet.text(body, x + 170, y - 25, 0.2)


def group(sheet, x, y, title):
    sheet.text(title, x - 40, y - 130, 0.3)


def clockgen(path):
    s = start("clockgen.sch  two non-overlapping phases from clk", "clockgen.py",
              [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"),
               ("ipin", "pd"), ("opin", "p1"), ("opin", "p2")], width=3500)

    # gated clock input
    x, y = 0, 560
    group(s, x, y, "clk input, NOR with pd")
    s.mos("pmos", x, y, "MGP1", "2u", "0.5u", 1, "vdd", "pd", "c1", "vdd")
    note(s, x, y, "pd's PMOS on the vdd side: in power-down\n"
                  "clk moves no node charged from vdd")
    s.mos("pmos", x, y + ROW, "MGP2", "2u", "0.5u", 1, "c1", "clk", "clkn", "vdd")
    note(s, x, y + ROW, "two 2u in series: clkn rises within\n"
                        "1 ns of clk's fall")
    s.mos("nmos", x, y + 2 * ROW, "MGN1", "1u", "0.5u", 1, "clkn", "clk", "vss", "vss")
    note(s, x, y + 2 * ROW, "1u: clk's load stays a few fF")
    s.mos("nmos", x, y + 3 * ROW, "MGN2", "1u", "0.5u", 1, "clkn", "pd", "vss", "vss")
    note(s, x, y + 3 * ROW, "holds clkn low in power-down")

    # clock inverter
    x = 700
    group(s, x, y + ROW, "clock inverter")
    s.mos("pmos", x, y + ROW, "MKP", "2u", "0.5u", 1, "vdd", "clkn", "clkd", "vdd")
    note(s, x, y + ROW, "sized as the input gate: under 0.2 ns,\n"
                        "the only delay that p1 and p2 do not share")
    s.mos("nmos", x, y + 2 * ROW, "MKN", "1u", "0.5u", 1, "clkd", "clkn", "vss", "vss")

    # set gates and phase outputs
    for phase, top, clock, other, stack in ((1, 0, "clkd", "p2", "a"),
                                            (2, 1100, "clkn", "p1", "b")):
        letter = stack.upper()
        set_net, drive, up, down = f"set{phase}", f"drv{phase}", f"up{phase}", f"dn{phase}"
        out = f"p{phase}"

        x = 1400
        group(s, x, top, f"set gate of {out}, NOR of {clock}, {other} and pd")
        s.mos("pmos", x, top, f"M{letter}P1", "3u", "0.5u", 1, "vdd", "pd", f"{stack}1", "vdd")
        note(s, x, top, "three 3u PMOS in series against 1u NMOS:\n"
                        f"{set_net} rises only once {other} is below 1.6 V,\n"
                        f"so {out} starts after {other} is off")
        s.mos("pmos", x, top + ROW, f"M{letter}P2", "3u", "0.5u", 1, f"{stack}1", other,
              f"{stack}2", "vdd")
        s.mos("pmos", x, top + 2 * ROW, f"M{letter}P3", "3u", "0.5u", 1, f"{stack}2", clock,
              set_net, "vdd")
        s.mos("nmos", x, top + 3 * ROW, f"M{letter}N1", "1u", "0.5u", 1, set_net, clock,
              "vss", "vss")
        note(s, x, top + 3 * ROW, f"1u each: a few fF on {clock}, {other} and pd")
        s.mos("nmos", x, top + 4 * ROW, f"M{letter}N2", "1u", "0.5u", 1, set_net, other,
              "vss", "vss")
        s.mos("nmos", x, top + 5 * ROW, f"M{letter}N3", "1u", "0.5u", 1, set_net, "pd",
              "vss", "vss")

        x = 2100
        group(s, x, top + 2 * ROW, f"pre-driver of {out}")
        s.mos("pmos", x, top + 2 * ROW, f"MDP{phase}", "2u", "0.5u", 1, "vdd", set_net, drive,
              "vdd")
        note(s, x, top + 2 * ROW, "fast edge on the output gates,\n"
                                  "so the current limit alone sets\n"
                                  f"{out}'s edge")
        s.mos("nmos", x, top + 3 * ROW, f"MDN{phase}", "1u", "0.5u", 1, drive, set_net, "vss",
              "vss")

        x = 2800
        group(s, x, top + ROW, f"current-limited output {out}")
        s.mos("pmos", x, top + ROW, f"MLP{phase}", "1.4u", "5u", 1, "vdd", "vss", up, "vdd")
        note(s, x, top + ROW, "always on, 1.4u / 5u: about 15 ns rise\n"
                              "(10 % to 90 %) into 80 fF at tt")
        s.mos("pmos", x, top + 2 * ROW, f"MOP{phase}", "1u", "0.5u", 1, up, drive, out, "vdd")
        note(s, x, top + 2 * ROW, "small switch: its gate-drain charge\n"
                                  f"kicks {out} by under 25 mV")
        s.mos("nmos", x, top + 3 * ROW, f"MON{phase}", "0.5u", "0.5u", 1, out, drive, down,
              "vss")
        note(s, x, top + 3 * ROW, "small switch, as MOP")
        s.mos("nmos", x, top + 4 * ROW, f"MLN{phase}", "0.3u", "5u", 1, down, "vdd", "vss",
              "vss")
        note(s, x, top + 4 * ROW, "always on, 0.3u / 5u (the least width):\n"
                                  "about 15 ns fall into 80 fF at tt")
    s.write(path)


if __name__ == "__main__":
    folder = sys.argv[1]
    clockgen(f"{folder}/clockgen.sch")
