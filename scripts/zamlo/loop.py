# ---------------------------------------------------------------------------
# loop.py
# Loop-gain crossing, phase margin and bandwidth
# ---------------------------------------------------------------------------

import numpy as np

HALF_POWER_DB = -10 * np.log10(2.0)


def _as_response(freq, h):
    freq = np.asarray(freq)
    h = np.asarray(h)
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise ValueError("frequency has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)
    h = h.astype(complex)
    if freq.ndim != 1 or h.ndim != 1 or len(freq) != len(h):
        raise ValueError(f"frequency and response must be one-dimensional and of one "
                         f"length, not of shapes {freq.shape} and {h.shape}")
    if len(freq) < 2:
        raise ValueError("response holds fewer than two points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(h)):
        raise ValueError("response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(h == 0):
        raise ValueError("response is zero at some frequency")
    return freq, h


def _interpolate(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def unity_crossing(freq, h) -> tuple[float, float]:
    """Unity-gain frequency and phase margin of a loop gain T(f).

    T is the return ratio, so that 1 + T is the return difference, and a
    negative-feedback loop has T positive at DC. Its phase is the angle of T
    unwrapped from the lowest frequency, taken there within (-180, 180] deg.
    The phase margin is 180 deg plus that phase at |T| = 1. The crossing is
    interpolated linearly in log frequency, magnitude in dB and phase.

    A sweep whose phase at its lowest frequency is more than 90 deg from zero
    is refused, because a T taken with the opposite sign would otherwise read
    as a margin near 180 deg too large. A phase above 0 deg at the crossing
    is refused as undecided too: a loop whose phase rose through 0 deg on
    its way there (an unstable pole pair) would read a margin above 180 deg.
    """
    freq, h = _as_response(freq, h)
    log_freq = np.log10(freq)
    magnitude_db = 20 * np.log10(np.abs(h))
    phase = np.unwrap(np.angle(h))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_deg = np.degrees(phase)
    if phase_deg[0] <= -180:
        phase_deg += 360

    above = magnitude_db > 0
    indices = np.nonzero(above[:-1] != above[1:])[0]
    if len(indices) == 0:
        raise ValueError(f"|T| never crosses 1 between {freq[0]:.4g} Hz and "
                         f"{freq[-1]:.4g} Hz (from {magnitude_db[0]:.2f} dB "
                         f"to {magnitude_db[-1]:.2f} dB)")

    crossings = []
    for index in indices:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        crossings.append((index, fraction,
                          10 ** _interpolate(log_freq, index, fraction)))
    if len(crossings) > 1:
        listed = ", ".join(f"{frequency:.4g} Hz" for _, _, frequency in crossings)
        raise ValueError(f"|T| crosses 1 {len(crossings)} times, at {listed}")

    index, fraction, crossing = crossings[0]
    if not above[index]:
        raise ValueError(f"|T| rises through 1 at {crossing:.4g} Hz")
    if abs(phase_deg[0]) > 90:
        raise ValueError(f"phase of T is {phase_deg[0]:.1f} deg at {freq[0]:.4g} Hz; "
                         f"T must be the return ratio, near 0 deg at low frequency")
    phase_at_crossing = _interpolate(phase_deg, index, fraction)
    if phase_at_crossing > 0:
        raise ValueError(f"phase of T is {phase_at_crossing:+.1f} deg at the crossing "
                         f"({crossing:.4g} Hz), above 0 deg, so the margin of "
                         f"{180.0 + phase_at_crossing:.1f} deg is undecided")
    margin = 180.0 + phase_at_crossing
    return float(crossing), float(margin)


def bandwidth_3db(freq, h) -> float:
    """Frequency where |h| first falls 3 dB (half power) below its value at
    the lowest frequency, interpolated linearly in log frequency and dB."""
    freq, h = _as_response(freq, h)
    relative_db = 20 * np.log10(np.abs(h) / np.abs(h[0]))
    below = np.nonzero(relative_db <= HALF_POWER_DB)[0]
    if len(below) == 0:
        raise ValueError(f"response falls only {-np.min(relative_db):.2f} dB "
                         f"by {freq[-1]:.4g} Hz, not 3 dB")
    index = below[0] - 1
    fraction = ((relative_db[index] - HALF_POWER_DB)
                / (relative_db[index] - relative_db[index + 1]))
    log_freq = np.log10(freq)
    return float(10 ** _interpolate(log_freq, index, fraction))
