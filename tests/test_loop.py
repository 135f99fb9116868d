# ---------------------------------------------------------------------------
# test_loop.py
# Crossing, phase margin and bandwidth of known responses
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from zamlo.loop import bandwidth_3db, unity_crossing
from zamlo.rawfile import read_plot

FREQ = np.logspace(0, 9, 9 * 50 + 1)


def pole_pair(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


# ---------------------------------------------------------------------------
# Unity crossing
# ---------------------------------------------------------------------------

def test_pole_pair():
    gain, first, second = 1e4, 100.0, 1.5e6

    # |T| = 1 is a quadratic in f squared.
    roots = np.roots([1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2])
    square = max(root.real for root in roots if abs(root.imag) < 1e-9 and root.real > 0)
    expected_fc = np.sqrt(square)
    expected_margin = 180 - np.degrees(np.arctan(expected_fc / first)
                                       + np.arctan(expected_fc / second))

    fc, margin = unity_crossing(FREQ, pole_pair(FREQ, gain, first, second))
    assert fc == pytest.approx(expected_fc, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert 40 < margin < 70


def test_margin_of_exactly_45_degrees():
    # Poles placed 75 and 60 degrees below the crossing give -135 deg there.
    crossing = 2.0e6
    first = crossing / np.tan(np.radians(75))
    second = crossing / np.tan(np.radians(60))
    gain = 1 / (np.cos(np.radians(75)) * np.cos(np.radians(60)))
    fc, margin = unity_crossing(FREQ, pole_pair(FREQ, gain, first, second))
    assert fc == pytest.approx(crossing, rel=0.005)
    assert margin == pytest.approx(45.0, abs=0.1)


def test_single_pole_gives_90_degrees():
    gain, pole = 1e5, 30.0
    response = gain / (1 + 1j * FREQ / pole)
    fc, margin = unity_crossing(FREQ, response)
    assert fc == pytest.approx(pole * np.sqrt(gain**2 - 1), rel=0.005)
    assert margin == pytest.approx(90.0, abs=0.2)


def test_third_pole_beyond_180_degrees():
    response = pole_pair(FREQ, 1e4, 100.0, 1e5) / (1 + 1j * FREQ / 2e5)
    _, margin = unity_crossing(FREQ, response)
    assert margin < 0


def test_opposite_sign_refused():
    with pytest.raises(ValueError, match="return ratio"):
        unity_crossing(FREQ, -pole_pair(FREQ, 1e4, 100.0, 1.5e6))


def test_phase_above_zero_at_crossing_refused():
    # An unstable pole pair at 100 kHz lifts the phase by 180 deg, so the
    # phase reads about +85 deg where |T| falls through 1 near 215 kHz.
    resonance, quality = 1e5, 10.0
    response = 1e4 / (1 + 1j * FREQ / 1e2) / (
        1 - (FREQ / resonance) ** 2 - 1j * FREQ / (quality * resonance))
    with pytest.raises(ValueError, match=r"above 0 deg, so the margin of 2\d\d\.\d deg is undecided"):
        unity_crossing(FREQ, response)


def test_never_crosses():
    with pytest.raises(ValueError, match="never crosses"):
        unity_crossing(FREQ, pole_pair(FREQ, 0.5, 100.0, 1.5e6))


def test_two_crossings_listed():
    # A resonant second pole pushes |T| back above 1 after the first crossing.
    resonance, quality = 1e6, 30.0
    response = 50 / (1 + 1j * FREQ / 1e3) / (
        1 - (FREQ / resonance) ** 2 + 1j * FREQ / (quality * resonance))
    with pytest.raises(ValueError, match="crosses 1 3 times, at .* Hz, .* Hz, .* Hz"):
        unity_crossing(FREQ, response)


def test_rising_crossing_refused():
    with pytest.raises(ValueError, match="rises"):
        unity_crossing(FREQ, 1e-3 * (1 + 1j * FREQ / 100.0))


def test_non_finite_response():
    response = pole_pair(FREQ, 1e4, 100.0, 1.5e6)
    response[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        unity_crossing(FREQ, response)


# ---------------------------------------------------------------------------
# Bandwidth
# ---------------------------------------------------------------------------

def test_single_pole_bandwidth():
    pole = 12.34e3
    freq = np.logspace(0, 8, 8 * 20 + 1)
    assert bandwidth_3db(freq, 10 / (1 + 1j * freq / pole)) == pytest.approx(pole, rel=0.005)


def test_ngspice_rc_bandwidth(cases):
    plot = read_plot(cases / "rc_ac_binary.raw")
    expected = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert bandwidth_3db(plot["frequency"], plot["v(out)"]) == pytest.approx(expected, rel=0.005)


def test_bandwidth_not_reached():
    freq = np.logspace(0, 4, 41)
    with pytest.raises(ValueError, match="not 3 dB"):
        bandwidth_3db(freq, 1 / (1 + 1j * freq / 1e5))
