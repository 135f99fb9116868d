# ---------------------------------------------------------------------------
# test_corners.py
# Worst-corner pick against max, min and window limits
# ---------------------------------------------------------------------------

import math

import pytest

from zamlo.corners import margin, worst

THD  = {"tt": -71.2, "slow": -68.9, "fast": -73.5}
GAIN = {"tt": 20.01, "slow": 19.93, "fast": 20.08}


def reversed_dict(values):
    return dict(reversed(list(values.items())))


@pytest.mark.parametrize("order", [lambda values: values, reversed_dict])
def test_max_limit_picks_largest(order):
    assert worst(order(THD), limit_max=-60) == ("slow", -68.9)


@pytest.mark.parametrize("order", [lambda values: values, reversed_dict])
def test_min_limit_picks_smallest(order):
    margins = {"tt": 61.0, "slow": 57.5, "fast": 63.2}
    assert worst(order(margins), limit_min=55) == ("slow", 57.5)


@pytest.mark.parametrize("order", [lambda values: values, reversed_dict])
def test_window_picks_nearest_edge(order):
    # fast sits 0.02 dB from the top, slow 0.03 dB from the bottom.
    assert worst(order(GAIN), limit_min=19.9, limit_max=20.1) == ("fast", 20.08)


@pytest.mark.parametrize("order", [lambda values: values, reversed_dict])
def test_window_picks_farthest_outside(order):
    values = {"tt": 20.0, "slow": 19.85, "fast": 20.12}
    assert worst(order(values), limit_min=19.9, limit_max=20.1) == ("slow", 19.85)


def test_equal_margins_break_by_name():
    values = {"tt": 0.5, "slow": 0.25, "fast": 0.75}
    assert worst(values, limit_min=0, limit_max=1) == ("fast", 0.75)
    assert worst(reversed_dict(values), limit_min=0, limit_max=1) == ("fast", 0.75)


def test_margin_sign():
    assert margin(-68.9, limit_max=-60) == pytest.approx(8.9)
    assert margin(19.85, limit_min=19.9, limit_max=20.1) == pytest.approx(-0.05)


def test_refusals():
    with pytest.raises(ValueError, match="no corner"):
        worst({}, limit_max=1)
    with pytest.raises(ValueError, match="no limit"):
        worst(THD)
    with pytest.raises(ValueError, match="slow"):
        worst({"tt": 1.0, "slow": math.nan}, limit_max=2)
    with pytest.raises(ValueError, match="fast"):
        worst({"tt": 1.0, "fast": math.inf}, limit_min=0)
    with pytest.raises(ValueError, match="above"):
        worst(GAIN, limit_min=20.1, limit_max=19.9)
