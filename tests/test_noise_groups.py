# ---------------------------------------------------------------------------
# test_noise_groups.py
# Noise print reading and device groups
# ---------------------------------------------------------------------------

import math

import pytest

import noise_groups
from noise_groups import GroupError, groups, read_print, read_subcircuits

# Output densities in V/rtHz; the gain of 10 refers them to the input.
PAIR, MIRROR, DIVIDER, BIAS = 30e-9, 40e-9, 120e-9, 5e-9
TOTAL = math.sqrt(2 * PAIR**2 + MIRROR**2 + DIVIDER**2 + BIAS**2)

PRINT = f"""frequency = 1.0000000000e+03
inoise_spectrum = {TOTAL / 10:.10e}
onoise_n.xdut.xl.xd.xr1.nr1 = {DIVIDER:.10e}
onoise_n.xdut.xl.xd.xr1.nr1_body thermal noise = {DIVIDER:.10e}
onoise_n.xdut.xl.xo.xb.xmn1.nsg13_hv_nmos = {BIAS:.10e}
onoise_n.xdut.xl.xo.xc.x0.nsg13_hv_pmos = {PAIR:.10e}
onoise_n.xdut.xl.xo.xc.x0.nsg13_hv_pmos_flicker = {PAIR:.10e}
onoise_n.xdut.xl.xo.xc.x1.nsg13_hv_pmos = {PAIR:.10e}
onoise_n.xdut.xl.xo.xc.x2.nsg13_hv_nmos = {MIRROR:.10e}
onoise_r.xdut.xl.xo.xc.rfloat0 = 0.0000000000e+00
onoise_spectrum = {TOTAL:.10e}
"""

CELLS = """.subckt core vdd vss inp inn vbp o2
X0 o1 inp x1_tail vdd sg13_hv_pmos w=10u l=2u
X1 x1_d1 inn x1_tail vdd sg13_hv_pmos w=10u l=2u
X2 x1_d1 x1_d1 vss vss sg13_hv_nmos w=30u l=16u
Rfloat0 o1 0 1e12
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_groups_of_a_known_print(tmp_path):
    devices, output, gain = read_print(write(tmp_path, "noise.txt", PRINT))
    assert gain == pytest.approx(10.0)
    assert output == pytest.approx(TOTAL)
    table = groups(devices, gain, read_subcircuits(write(tmp_path, "cells.spice", CELLS)))
    assert table["pair"] == pytest.approx(math.sqrt(2) * PAIR / 10, rel=1e-6)
    assert table["mirror"] == pytest.approx(MIRROR / 10, rel=1e-6)
    assert table["divider"] == pytest.approx(DIVIDER / 10, rel=1e-6)
    assert table["bias"] == pytest.approx(BIAS / 10, rel=1e-6)
    assert table["core, other"] == 0


def test_schematic_path_through_stage1(tmp_path):
    cells = """.subckt core vdd vss inp inn vbp o2
x1 vdd vss inp inn vbp o1 stage1
.ends
.subckt stage1 vdd vss inp inn vbp o1
XMT tail vbp vdd vdd sg13_hv_pmos w=300u l=1u
XMC1 d1 d1 vss vss sg13_hv_nmos w=60u l=16u
.ends
"""
    subcircuits = read_subcircuits(write(tmp_path, "cells.spice", cells))
    assert noise_groups.group_of("n.xdut.xl.xo.xc.x1.xmt.nsg13_hv_pmos", subcircuits) == "tail"
    assert noise_groups.group_of("n.xdut.xl.xo.xc.x1.xmc1.nsg13_hv_nmos", subcircuits) == "mirror"


def test_parts_that_do_not_add_up_fail(tmp_path):
    text = PRINT.replace(f"onoise_spectrum = {TOTAL:.10e}", f"onoise_spectrum = {2 * TOTAL:.10e}")
    with pytest.raises(GroupError, match="add up"):
        read_print(write(tmp_path, "noise.txt", text))


def test_truncated_print_fails(tmp_path):
    with pytest.raises(GroupError, match="no onoise_spectrum"):
        read_print(write(tmp_path, "noise.txt", PRINT.split("onoise_spectrum")[0]))


def test_missing_print_fails(tmp_path):
    with pytest.raises(GroupError, match="can't be read"):
        read_print(tmp_path / "absent.txt")


def test_unknown_core_device_fails(tmp_path):
    subcircuits = read_subcircuits(write(tmp_path, "cells.spice", CELLS))
    with pytest.raises(GroupError, match="no device of the core"):
        noise_groups.group_of("n.xdut.xl.xo.xc.x9.nsg13_hv_pmos", subcircuits)
