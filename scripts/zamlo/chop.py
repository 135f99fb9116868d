# ---------------------------------------------------------------------------
# chop.py
# Figures of the chopped mode from one transient record
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

GAIN      = 10
BAND      = 1e-3
HELD_TAIL = 5e-6
SLACK     = 1e-12


@dataclass
class Timeline:
    fch: float
    t_on: float
    t_off: float
    t_pd: float
    n_settle: int

    @property
    def period(self) -> float:
        return 1 / self.fch

    @property
    def measured(self) -> tuple[float, float]:
        return self.t_on + self.n_settle * self.period, self.t_off


def _record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {y.shape}")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time must hold two or more strictly increasing points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record holds NaN or infinite values")
    return t, y


def _integral(t, y):
    steps = np.diff(t) * (y[1:] + y[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_mean(t, y, start, stop) -> float:
    """Mean of y over [start, stop], trapezoidal, with the ends interpolated."""
    t, y = _record(t, y)
    if not t[0] - SLACK <= start < stop <= t[-1] + SLACK:
        raise ValueError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    start, stop = max(start, t[0]), min(stop, t[-1])
    area = np.interp([start, stop], t, _integral(t, y))
    return float((area[1] - area[0]) / (stop - start))


def peak_to_peak(t, y, start, stop) -> float:
    t, y = _record(t, y)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError(f"window {start:.4g} s to {stop:.4g} s holds fewer than two points")
    return float(y[inside].max() - y[inside].min())


def running_mean(t, y, span, times) -> np.ndarray:
    """Mean of y over the span before each of times."""
    t, y = _record(t, y)
    times = np.asarray(times, dtype=float)
    if times.min() - span < t[0] or times.max() > t[-1]:
        raise ValueError("running mean reaches outside the record")
    area = _integral(t, y)
    return (np.interp(times, t, area) - np.interp(times - span, t, area)) / span


def time_to_band(t, y, span, start, stop, target, band=BAND, step=1e-9) -> float:
    """Time from start after which the running mean stays within band of target."""
    times = np.arange(start, stop, step)
    outside = np.abs(running_mean(t, y, span, times) - target) > band
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(times) - 1:
        raise ValueError("the running mean is still outside its band at the window's end")
    return float(times[last + 1] - start)


def figures(t, out, common, current, line: Timeline) -> dict:
    """Offset, ripple, mode change and power-down current of one record."""
    t, out = _record(t, out)
    error = out - np.asarray(common, dtype=float)
    start, stop = line.measured
    if stop - start < 4 * line.period * (1 - 1e-9):
        raise ValueError("fewer than four measured clock periods")

    chopped = window_mean(t, error, start, stop)
    held = window_mean(t, error, line.t_pd - HELD_TAIL, line.t_pd)
    entry = time_to_band(t, error, line.period, line.t_on, line.t_off, chopped)
    leave = time_to_band(t, error, line.period, line.t_off, line.t_pd - HELD_TAIL, held)

    quiet = line.t_pd + np.ceil(20e-6 * line.fch - 1e-9) * line.period
    if t[-1] < quiet + 4 * line.period * (1 - 1e-9):
        raise ValueError("the record ends before four clock periods of power-down")
    supply = -window_mean(t, current, quiet, quiet + 4 * line.period)

    return {
        "offset_uv": 1e6 * chopped / GAIN,
        "offset_held_uv": 1e6 * held / GAIN,
        "ripple_mvpp": 1e3 * peak_to_peak(t, out, start, stop),
        "mode_start_us": 1e6 * entry,
        "mode_stop_us": 1e6 * leave,
        "mode_change_us": 1e6 * max(entry, leave),
        "pd_current_ua": 1e6 * supply,
    }
