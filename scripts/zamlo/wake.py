# ---------------------------------------------------------------------------
# wake.py
# Power-down current, entry and wake-up of a record
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from zamlo.reference import in_band
from zamlo.settle import settling_time
from zamlo.signals import check_fields

PD_CURRENT_DELAY = 20e-6    # after pd rises
PD_CURRENT_SPAN  = 4e-6
ENTRY_SPAN       = 5e-6     # o1's lowest value is read this long after pd rises
ENTRY_GUARD      = 0.1e-6   # a wake-up's window ends this long before pd rises again
WAKE_TOLERANCE_V = 1e-3


class WakeError(ValueError):
    pass


@dataclass
class Record:
    time: np.ndarray
    pd: np.ndarray
    supply: np.ndarray        # vdd, for pd's logic threshold
    supply_current: np.ndarray  # into the channel, positive
    out: np.ndarray
    vcm: np.ndarray
    i_ref: np.ndarray
    o1: np.ndarray

    def __post_init__(self):
        check_fields(self, WakeError)


def edges(record: Record) -> tuple[list, list]:
    """Rising and falling edges of pd, where it crosses half the supply.

    A pd that is high at the record's start, as in a supply ramp with pd
    held high, rises at the first point.
    """
    high = record.pd > 0.5 * record.supply
    change = np.flatnonzero(high[1:] != high[:-1]) + 1
    rising = [float(record.time[index]) for index in change if high[index]]
    if high[0]:
        rising.insert(0, float(record.time[0]))
    falling = [float(record.time[index]) for index in change if not high[index]]
    return rising, falling


def _window(time, start: float, stop: float) -> np.ndarray:
    return (time >= start) & (time <= stop)


def mean_over(time, values, start: float, stop: float) -> float:
    window = _window(time, start, stop)
    if np.count_nonzero(window) < 2:
        raise WakeError(f"no record between {start * 1e6:g} us and {stop * 1e6:g} us")
    t, v = time[window], values[window]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def wake_up(record: Record, start: float, stop: float) -> dict:
    """One wake-up from pd's fall at start to the window's end at stop.

    With the final reference current outside its band the bias never woke,
    and the window's length is given as the wake time, a lower bound.
    """
    window = _window(record.time, start, stop)
    if np.count_nonzero(window) < 2:
        raise WakeError(f"no record in the wake-up from {start * 1e6:g} us")
    time, out = record.time[window], record.out[window]
    i_ref = record.i_ref[window][-1]
    final = out[-1]
    woke = in_band(i_ref)
    if woke:
        settled = settling_time(time, out, WAKE_TOLERANCE_V / abs(final))
        wake = settled - start
    else:
        wake = stop - start
    common = record.vcm[window]
    return {"start": start, "wake": wake, "i_ref": float(i_ref), "woke": woke,
            "excursion": float(np.max(np.abs(out - common)))}


def figures(record: Record) -> dict:
    """Worst power-down current, wake time and excursion over the record."""
    rising, falling = edges(record)
    if not falling:
        raise WakeError("pd never falls, so the record holds no wake-up")
    end = float(record.time[-1])

    wakes = []
    for fall in falling:
        stop = min([rise - ENTRY_GUARD for rise in rising if rise > fall], default=end)
        wakes.append(wake_up(record, fall, stop))

    currents = []
    entries = []
    for rise in rising:
        stop = min([fall for fall in falling if fall > rise], default=end)
        first = rise + PD_CURRENT_DELAY
        if first + PD_CURRENT_SPAN <= stop:
            currents.append(mean_over(record.time, record.supply_current,
                                      first, first + PD_CURRENT_SPAN))
        # an entry from a running channel, not the supply's ramp
        if any(fall < rise for fall in falling):
            entries.append(float(np.min(record.o1[_window(record.time, rise, rise + ENTRY_SPAN)])))
    if not currents:
        raise WakeError("pd is never high long enough to read its supply current")
    if not entries:
        raise WakeError("the record holds no entry into power-down from a running channel")

    return {"pd_current": max(currents), "wake": max(item["wake"] for item in wakes),
            "excursion": max(item["excursion"] for item in wakes),
            "o1_entry_min": min(entries), "wakes": wakes, "currents": currents,
            "entries": entries}
