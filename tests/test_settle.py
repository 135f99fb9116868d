# ---------------------------------------------------------------------------
# test_settle.py
# Settling time of known records
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from zamlo.settle import settling_time


def exponential(tau, delay, points=4001, stop=40e-6, final=1.0):
    t = np.linspace(0, stop, points)
    y = np.where(t < delay, 0.0, final * (1 - np.exp(-(t - delay) / tau)))
    return t, y


def test_exponential_rise():
    t, y = exponential(2e-6, 5e-6)
    assert settling_time(t, y, 0.05) == pytest.approx(5e-6 + 2e-6 * np.log(20), rel=1e-3)


def test_time_constant_twice_as_long():
    t, y = exponential(4e-6, 5e-6)
    assert settling_time(t, y, 0.05) == pytest.approx(5e-6 + 4e-6 * np.log(20), rel=1e-3)


def test_falling_and_negative_records():
    t, y = exponential(2e-6, 5e-6)
    expected = 5e-6 + 2e-6 * np.log(20)
    assert settling_time(t, 2 - y, 0.05) == pytest.approx(expected, rel=1e-3)
    assert settling_time(t, -y, 0.05) == pytest.approx(expected, rel=1e-3)


def test_overshoot_counts_its_last_exit():
    t = np.linspace(0, 10, 10001)
    y = 1 - np.exp(-t) * np.cos(3 * t)
    band = 0.02
    outside = np.abs(y - y[-1]) > band * y[-1]
    last = t[np.flatnonzero(outside)[-1]]
    assert settling_time(t, y, band) == pytest.approx(last, abs=2e-3)


def test_never_leaves_band():
    t = np.linspace(0, 1, 11)
    assert settling_time(t, np.full(11, 3.0), 0.05) == 0.0


@pytest.mark.parametrize("tolerance", [0, 1, -0.1])
def test_bad_tolerance(tolerance):
    t, y = exponential(2e-6, 5e-6)
    with pytest.raises(ValueError):
        settling_time(t, y, tolerance)


def test_unsettled_end_refused():
    t = np.linspace(0, 1, 101)
    y = np.where(t < 0.98, 1.0, 2.0)
    with pytest.raises(ValueError, match="still settling"):
        settling_time(t, y, 0.05)


def test_bad_records():
    t, y = exponential(2e-6, 5e-6)
    with pytest.raises(ValueError):
        settling_time(t[:-1], y, 0.05)
    with pytest.raises(ValueError):
        settling_time(t[::-1], y, 0.05)
    y_nan = y.copy()
    y_nan[10] = np.nan
    with pytest.raises(ValueError):
        settling_time(t, y_nan, 0.05)
    with pytest.raises(ValueError):
        settling_time(t, np.zeros_like(t), 0.05)
