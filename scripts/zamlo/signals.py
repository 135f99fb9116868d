# ---------------------------------------------------------------------------
# signals.py
# Harmonic fits, THD and gain of transient records
# ---------------------------------------------------------------------------

import numpy as np

# A record counts as n whole periods when it falls short by less than this
# fraction of a period, so that a 60 us run at 100 kHz still holds six.
PERIOD_TOLERANCE = 1e-6

# THD bench: a 100 kHz tone, the last five periods, harmonics 2 to 5
THD_FREQ      = 100e3
THD_PERIODS   = 5
THD_HARMONICS = 5


# ---------------------------------------------------------------------------
# Record checks and window
# ---------------------------------------------------------------------------

def check_fields(record, error) -> None:
    """Turn each field of a dataclass record into a finite 1-D float array on
    the record's time, which must rise strictly; raise error otherwise."""
    shape = np.shape(record.time)
    for name, values in vars(record).items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.shape != shape:
            raise error(f"{name} has shape {values.shape}, time has {shape}")
        if not np.all(np.isfinite(values)):
            raise error(f"{name} holds NaN or infinite values")
        setattr(record, name, values)
    if len(record.time) < 2 or np.any(np.diff(record.time) <= 0):
        raise error("time is not strictly increasing")


def _as_record(t, *signals) -> list[np.ndarray]:
    labels = ["time"] + [f"signal {index}" for index in range(1, len(signals) + 1)]
    arrays = []
    for label, values in zip(labels, (t,) + signals):
        array = np.asarray(values)
        if np.iscomplexobj(array):
            raise ValueError(f"{label} is complex; a transient record is real")
        array = array.astype(float)
        if array.ndim != 1:
            raise ValueError(f"{label} must be one-dimensional, not of shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{label} holds NaN or infinite values")
        arrays.append(array)

    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise ValueError(f"time and signals differ in length: {[len(a) for a in arrays]}")
    if len(arrays[0]) < 2:
        raise ValueError("record holds fewer than two points")
    steps = np.diff(arrays[0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise ValueError(f"time is not strictly increasing at point {first + 1} "
                         f"(t = {arrays[0][first + 1]:.9g} s)")
    return arrays


def _window(t, signals, freq, periods):
    if not np.isfinite(freq) or freq <= 0:
        raise ValueError(f"frequency must be positive, not {freq}")
    available = int(np.floor((t[-1] - t[0]) * freq + PERIOD_TOLERANCE))
    if periods is None:
        periods = available
    elif int(periods) != periods:
        raise ValueError(f"periods must be a whole number, not {periods}")
    periods = int(periods)
    if periods < 2:
        raise ValueError(f"at least 2 whole periods are needed, not {periods}")
    if available < periods:
        raise ValueError(f"record spans {available} whole periods of {freq:g} Hz, "
                         f"{periods} are needed")

    # The window starts between samples, so its first point is interpolated.
    start = max(t[-1] - periods / freq, t[0])
    first = int(np.searchsorted(t, start, side="right"))
    window_t = np.concatenate(([start], t[first:]))
    window_signals = [np.concatenate(([np.interp(start, t, signal)], signal[first:]))
                      for signal in signals]
    return window_t, window_signals, periods


def _trapezoid_weights(t):
    steps = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def _fit_window(t, y, freq, harmonics, periods):
    orders = np.arange(1, harmonics + 1)
    largest_step = np.max(np.diff(t))
    if largest_step * harmonics * freq > 0.5:
        raise ValueError(f"time step of up to {largest_step:.3g} s cannot resolve "
                         f"harmonic {harmonics} of {freq:g} Hz")

    phase = 2 * np.pi * freq * np.outer(t, orders)
    basis = np.column_stack([np.ones_like(t), np.cos(phase), np.sin(phase)])

    # Trapezoid weights turn the fit into the Fourier projection over the
    # window even where the simulator crowded its steps.
    weights = _trapezoid_weights(t)
    root_weights = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root_weights[:, None], y * root_weights,
                                   rcond=None)
    cosine = solution[1:harmonics + 1]
    sine = solution[harmonics + 1:]

    residual = y - basis @ solution
    residual_power = np.sum(weights * residual**2) / (t[-1] - t[0])
    return {
        "dc": float(solution[0]),
        "amp": np.concatenate(([0.0], np.hypot(cosine, sine))),
        "phase": np.concatenate(([0.0], np.arctan2(-sine, cosine))),
        "freq": float(freq),
        "periods": periods,
        "start": float(t[0]),
        "stop": float(t[-1]),
        "residual_rms": float(np.sqrt(residual_power)),
    }


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def sine_fit(t, y, freq, harmonics=5, periods=None) -> dict:
    """Fit y = dc + sum of amp[k] cos(2 pi k freq t + phase[k]), k = 1..harmonics.

    The fit covers the last `periods` whole periods (all of them for None)
    and uses absolute time, so phases of two signals of one record compare
    directly. Index 0 of 'amp' and 'phase' is unused and zero.
    """
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number of at least 1, not {harmonics}")
    t, y = _as_record(t, y)
    window_t, (window_y,), periods = _window(t, [y], freq, periods)
    return _fit_window(window_t, window_y, freq, int(harmonics), periods)


def thd_dbc(t, y, freq, harmonics=5, periods=None) -> float:
    """Total harmonic distortion of harmonics 2..N relative to the fundamental, in dBc."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"THD needs harmonics of at least 2, not {harmonics}")
    fit = sine_fit(t, y, freq, harmonics, periods)
    fundamental = fit["amp"][1]
    distortion = np.sum(fit["amp"][2:] ** 2)
    if fundamental == 0 or distortion == 0:
        raise ValueError(f"THD is undefined with a fundamental of {fundamental:g} "
                         f"and harmonic power of {distortion:g}")
    return float(10 * np.log10(distortion / fundamental**2))


def harmonic_ratios(t, y, freq, harmonics=5, periods=None) -> np.ndarray:
    """Each harmonic over the fundamental as a complex ratio, index k for harmonic k.

    Harmonic k's phase is taken against k times the fundamental's, so a ratio
    does not depend on where the record starts, and the ratios of two records
    of one circuit can be subtracted to give the part one change made.
    Index 0 is unused and zero.
    """
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonic ratios need harmonics of at least 2, not {harmonics}")
    fit = sine_fit(t, y, freq, harmonics, periods)
    if fit["amp"][1] == 0:
        raise ValueError("record has no fundamental")
    orders = np.arange(harmonics + 1)
    ratios = (fit["amp"] / fit["amp"][1]
              * np.exp(1j * (fit["phase"] - orders * fit["phase"][1])))
    ratios[0] = 0
    return ratios


def _fundamentals(t, x, y, freq, periods, harmonics):
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number of at least 1, not {harmonics}")
    t, x, y = _as_record(t, x, y)
    window_t, (window_x, window_y), periods = _window(t, [x, y], freq, periods)
    fit_x = _fit_window(window_t, window_x, freq, int(harmonics), periods)
    fit_y = _fit_window(window_t, window_y, freq, int(harmonics), periods)
    if fit_x["amp"][1] == 0:
        raise ValueError("input has no fundamental")
    return fit_x, fit_y


def gain_db(t, x, y, freq, periods=None, harmonics=5) -> float:
    """Ratio of the fundamental amplitudes of y over x, in dB."""
    fit_x, fit_y = _fundamentals(t, x, y, freq, periods, harmonics)
    if fit_y["amp"][1] == 0:
        raise ValueError("output has no fundamental")
    return float(20 * np.log10(fit_y["amp"][1] / fit_x["amp"][1]))


def phase_deg(t, x, y, freq, periods=None, harmonics=5) -> float:
    """Phase of the fundamental of y less that of x, in degrees within (-180, 180]."""
    fit_x, fit_y = _fundamentals(t, x, y, freq, periods, harmonics)
    difference = np.degrees(fit_y["phase"][1] - fit_x["phase"][1])
    wrapped = (difference + 180.0) % 360.0 - 180.0
    return float(180.0 if wrapped == -180.0 else wrapped)
