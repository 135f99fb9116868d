# ---------------------------------------------------------------------------
# settle.py
# Settling time of a transient record
# ---------------------------------------------------------------------------

import numpy as np

SETTLED_SHARE = 0.05


def settling_time(t, y, tolerance: float) -> float:
    """Time after which y stays within +-tolerance (a fraction) of its last value.

    The last value is taken as final, so the record must stay inside the
    band over at least its last SETTLED_SHARE of time. The result is the time
    of the last point outside the band, interpolated to the band edge, or
    t[0] when the record never leaves the band.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {y.shape}")
    if len(t) < 2:
        raise ValueError("record holds fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must be a fraction between 0 and 1, not {tolerance}")

    final = y[-1]
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no width")
    band = abs(final) * tolerance
    outside = np.abs(y - final) > band
    if not outside.any():
        return float(t[0])
    last = int(np.flatnonzero(outside)[-1])
    if t[last + 1] > t[-1] - SETTLED_SHARE * (t[-1] - t[0]):
        raise ValueError(f"record is still settling at t = {t[last]:.6g} s, "
                         f"within the last {SETTLED_SHARE:.0%} of its time")

    # interpolate to the band edge between the last outside point and the next
    edge = final + np.sign(y[last] - final) * band
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))
