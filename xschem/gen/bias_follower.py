#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias_follower.py   types out the bias and follower schematics
# ---------------------------------------------------------------------------
# Usage: python3 xschem/gen/bias_follower.py xschem
# The sheets in xschem/ are this script's output. Change sizes here and
# rerun it (make schematics); a test holds the committed sheets to it.

import sys

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
RPPD = "sg13g2_pr/rppd.sym"


class Sheet:
    def __init__(self):
        self.texts, self.lines, self.wires, self.insts = [], [], [], []
        self.label_count = 0
        self.pin_count = 0

    def text(self, s, x, y, size=0.2):
        self.texts.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def rule(self, x1, y, x2):
        self.lines.append(f"L 4 {x1} {y} {x2} {y} {{}}")

    def wire(self, points, lab):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={lab}}}")

    def label(self, x, y, lab, right=False):
        self.label_count += 1
        flip = 1 if right else 0
        self.insts.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={lab}}}")

    def port(self, kind, x, y, lab):
        self.pin_count += 1
        flip = 1 if kind == "iopin" else 0
        self.insts.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} "
                          f"{{name=p{self.pin_count} lab={lab} sim_pinnumber={self.pin_count}}}")

    def mos(self, sym, x, y, name, w, l, ng):
        model = sym.split("/")[1][:-4]
        self.insts.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                          f"model={model} spiceprefix=X}}")

    def rppd(self, x, y, name, w, l):
        self.insts.append(f"C {{{RPPD}}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd "
                          f"body=vss spiceprefix=X b=0 m=1}}")

    def bulk(self, x, y, lab):
        self.wire([(x + 20, y), (x + 100, y)], lab)
        self.label(x + 100, y, lab, right=True)

    def write(self, path):
        with open(path, "w") as f:
            f.write("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
            for group in (self.lines, self.texts, self.wires, self.insts):
                for item in group:
                    f.write(item + "\n")


def bias(path):
    s = Sheet()
    s.rule(-360, -480, 1700)
    s.text("bias.sch  beta-multiplier bias with start-up", -360, -520, 0.4)
    s.text("typed out by xschem/gen/bias_follower.py", -360, -580, 0.2)
    s.text("beta multiplier, Ib about 21 uA at tt", -60, -440, 0.3)
    s.text("start-up branch", 900, -440, 0.3)

    s.port("iopin", -340, -260, "vdd")
    s.port("iopin", -340, -220, "vss")
    s.port("opin", -340, -180, "vbp")
    s.port("opin", -340, -140, "vbn")

    # supply rails
    s.wire([(-60, -330), (20, -330), (500, -330), (980, -330)], "vdd")
    s.label(-60, -330, "vdd")
    s.wire([(-60, 200), (20, 200), (500, 200), (980, 200), (1460, 200)], "vss")
    s.label(-60, 200, "vss")

    # MP1 and MN2, vbp branch
    s.mos(PMOS, 0, -260, "MP1", "20u", "1u", 2)
    s.wire([(20, -290), (20, -330)], "vdd")
    s.bulk(0, -260, "vdd")
    s.wire([(20, -230), (20, -160)], "vbp")
    s.wire([(20, -160), (20, -30)], "vbp")
    s.wire([(-20, -260), (-60, -260), (-60, -160), (20, -160)], "vbp")
    s.label(-60, -160, "vbp")
    s.text("PMOS mirror unit, 1 uA/um\nlike the tail and the M6 load", 150, -290)

    s.mos(NMOS, 0, 0, "MN2", "40u", "1u", 4)
    s.wire([(-20, 0), (-60, 0)], "vbn")
    s.label(-60, 0, "vbn")
    s.bulk(0, 0, "vss")
    s.wire([(20, 30), (20, 55)], "nr")
    s.wire([(20, 55), (20, 80)], "nr")
    s.label(20, 55, "nr", right=True)
    s.text("K = 4 times MN1,\nsets gm of MN1 near 1/R", 150, -30)

    s.rppd(20, 110, "RB", "1e-6", "19e-6")
    s.wire([(20, 140), (20, 200)], "vss")
    s.text("4.98 kOhm rppd, Ib = 21 uA.\nSame rppd as Rz, so Rz\ntracks 1/gm", 150, 80)

    # MP2 and MN1, vbn branch
    s.mos(PMOS, 480, -260, "MP2", "20u", "1u", 2)
    s.wire([(500, -290), (500, -330)], "vdd")
    s.bulk(480, -260, "vdd")
    s.wire([(460, -260), (420, -260)], "vbp")
    s.label(420, -260, "vbp")
    s.wire([(500, -230), (500, -100)], "vbn")
    s.wire([(500, -100), (500, -30)], "vbn")
    s.text("equal to MP1,\nboth branches carry Ib", 630, -290)

    s.mos(NMOS, 480, 0, "MN1", "10u", "1u", 1)
    s.wire([(460, 0), (420, 0), (420, -100), (500, -100)], "vbn")
    s.label(420, -100, "vbn")
    s.bulk(480, 0, "vss")
    s.wire([(500, 30), (500, 200)], "vss")
    s.text("NMOS reference diode, 2 uA/um,\ngm/ID about 7. The follower\nsink copies it 30 times", 630, -30)

    # start-up
    s.mos(PMOS, 960, -260, "MS1", "0.5u", "100u", 1)
    s.wire([(980, -290), (980, -330)], "vdd")
    s.bulk(960, -260, "vdd")
    s.wire([(940, -260), (900, -260)], "vss")
    s.label(900, -260, "vss")
    s.wire([(980, -230), (980, -130)], "nsu")
    s.wire([(980, -130), (980, -30)], "nsu")
    s.wire([(980, -130), (1380, -130), (1380, 0), (1420, 0)], "nsu")
    s.label(1380, -130, "nsu")
    s.text("weak pull-up, under 0.5 uA\nonce the bias runs", 1110, -290)

    s.mos(NMOS, 960, 0, "MS2", "2u", "1u", 1)
    s.wire([(940, 0), (900, 0)], "vbn")
    s.label(900, 0, "vbn")
    s.bulk(960, 0, "vss")
    s.wire([(980, 30), (980, 200)], "vss")
    s.text("pulls nsu low once vbn\nis up, turning MS3 off", 1110, -30)

    s.mos(NMOS, 1440, 0, "MS3", "2u", "1u", 1)
    s.wire([(1460, -30), (1460, -80)], "vbp")
    s.label(1460, -80, "vbp", right=True)
    s.bulk(1440, 0, "vss")
    s.wire([(1460, 30), (1460, 200)], "vss")
    s.text("kick, pulls vbp low\nwhile the bias is dead", 1590, -30)

    s.write(path)


def follower(path):
    s = Sheet()
    s.rule(-360, -300, 560)
    s.text("follower.sch  NMOS source follower output stage", -360, -340, 0.4)
    s.text("typed out by xschem/gen/bias_follower.py", -360, -400, 0.2)

    s.port("iopin", -340, -240, "vdd")
    s.port("iopin", -340, -200, "vss")
    s.port("ipin", -200, -120, "o2")
    s.port("ipin", -200, 120, "vbn")
    s.port("opin", 240, 0, "out")

    s.mos(NMOS, 0, -120, "M8", "120u", "0.6u", 12)
    s.wire([(20, -150), (20, -220)], "vdd")
    s.label(20, -220, "vdd", right=True)
    s.wire([(-20, -120), (-200, -120)], "o2")
    s.bulk(0, -120, "vss")
    s.wire([(20, -90), (20, 0)], "out")
    s.wire([(20, 0), (20, 90)], "out")
    s.wire([(20, 0), (240, 0)], "out")
    s.text("follower, bulk at vss. 5 uA/um keeps\nits Vgs low for the top of the swing.\nL 0.6 um for threshold", 150, -190)

    s.mos(NMOS, 0, 120, "M9", "300u", "1u", 30)
    s.wire([(-20, 120), (-200, 120)], "vbn")
    s.bulk(0, 120, "vss")
    s.wire([(20, 150), (20, 220)], "vss")
    s.label(20, 220, "vss", right=True)
    s.text("sink, 30 times MN1, 600 uA. 2 uA/um\nkeeps Vds,sat near 0.15 V for the\nbottom of the swing", 150, 150)

    s.write(path)


if __name__ == "__main__":
    bias(sys.argv[1] + "/bias.sch")
    follower(sys.argv[1] + "/follower.sch")
