# ---------------------------------------------------------------------------
# clockgen.py
# Phase figures of the clock generator's record
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from zamlo.signals import check_fields

HOLD_GAP      = 1.0     # periods between clk edges that make a hold
SETTLE        = 1.0     # periods of start-up left out of the running figures
RUN_TAIL      = 0.25    # periods after a hold's first edge that its transition may take
EARLY         = 0.25    # periods before a clk edge that a phase's crossing is looked for
HOLD_GUARD    = 0.05    # periods left out before a hold ends
PD_SETTLE     = 1.0     # periods after pd rises before its phase levels are read
PD_CURRENT    = 2.0     # periods after pd rises before its current is averaged
PD_PERIODS    = 4       # whole periods that the power-down current needs at least
LOW, HIGH     = 0.1, 0.9  # edge levels, share of vdd


class ClockgenError(ValueError):
    pass


@dataclass
class Record:
    time: np.ndarray
    clk: np.ndarray
    pd: np.ndarray
    p1: np.ndarray
    p2: np.ndarray
    supply: np.ndarray          # vdd
    supply_current: np.ndarray  # into vdd, positive

    def __post_init__(self):
        check_fields(self, ClockgenError)

    @property
    def vdd(self) -> float:
        return float(np.median(self.supply))


# ---------------------------------------------------------------------------
# Crossings and windows
# ---------------------------------------------------------------------------

def crossings(time, values, level: float, rising: bool) -> np.ndarray:
    """Times where values pass level in one direction, linearly interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _between(times, start: float, stop: float) -> np.ndarray:
    return times[(times > start) & (times < stop)]


def _first(times, start: float, stop: float, what: str) -> float:
    found = _between(times, start, stop)
    if len(found) == 0:
        raise ClockgenError(f"{what} between {start * 1e6:.4f} us and {stop * 1e6:.4f} us")
    return float(found[0])


def _window(record: Record, start: float, stop: float) -> np.ndarray:
    window = (record.time >= start) & (record.time <= stop)
    if np.count_nonzero(window) < 2:
        raise ClockgenError(f"no record between {start * 1e6:.4f} us and {stop * 1e6:.4f} us")
    return window


def mean_over(time, values, start: float, stop: float) -> float:
    """Trapezoidal mean, with the ends interpolated, so whole periods stay whole."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


@dataclass
class Edge:
    time: float
    rising: bool


@dataclass
class Hold:
    start: float
    stop: float
    high: bool


def clock_edges(record: Record) -> list[Edge]:
    half = 0.5 * record.vdd
    up = crossings(record.time, record.clk, half, True)
    down = crossings(record.time, record.clk, half, False)
    edges = [Edge(float(t), True) for t in up] + [Edge(float(t), False) for t in down]
    return sorted(edges, key=lambda edge: edge.time)


def period(edges: list[Edge]) -> float:
    """The clock's period, from the most common spacing of its edges."""
    if len(edges) < 5:
        raise ClockgenError(f"clk has {len(edges)} edges, too few to read its period")
    return 2.0 * float(np.median(np.diff([edge.time for edge in edges])))


def pd_rise(record: Record) -> float:
    half = 0.5 * record.vdd
    if record.pd[0] > half:
        raise ClockgenError("pd is high at the record's start, so nothing runs before power-down")
    rises = crossings(record.time, record.pd, half, True)
    if len(rises) != 1:
        raise ClockgenError(f"pd rises {len(rises)} times, not once")
    rise = float(rises[0])
    if np.any(record.pd[record.time > rise] < half):
        raise ClockgenError("pd falls again before the record ends")
    return rise


def holds(edges: list[Edge], clock_period: float, before: float) -> list[Hold]:
    """Stretches without a clk edge longer than HOLD_GAP periods, ending before pd rises."""
    found = []
    for edge, following in zip(edges, edges[1:]):
        if following.time > before:
            break
        if following.time - edge.time > HOLD_GAP * clock_period:
            found.append(Hold(edge.time, following.time, edge.rising))
    return found


# ---------------------------------------------------------------------------
# Running clock
# ---------------------------------------------------------------------------

def nonoverlaps(record: Record, edges: list[Edge], clock_period: float, start: float,
                stop: float) -> list[float]:
    """For each clk edge in the window, the time from the falling phase's
    half-supply crossing to the rising phase's. An overlap reads negative.

    Each phase crosses once each way in a period, so the search begins a
    quarter period before the clk edge, which finds a phase that moves early.
    """
    half = 0.5 * record.vdd
    p1_up, p1_down = (crossings(record.time, record.p1, half, rising) for rising in (True, False))
    p2_up, p2_down = (crossings(record.time, record.p2, half, rising) for rising in (True, False))
    gaps = []
    for edge, following in zip(edges, edges[1:]):
        if not start <= edge.time <= stop:
            continue
        early = edge.time - EARLY * clock_period
        if edge.rising:
            off = _first(p1_down, early, following.time, "p1 never falls as clk rises")
            on = _first(p2_up, early, following.time, "p2 never rises as clk rises")
        else:
            off = _first(p2_down, early, following.time, "p2 never falls as clk falls")
            on = _first(p1_up, early, following.time, "p1 never rises as clk falls")
        gaps.append(on - off)
    if len(gaps) < 4:
        raise ClockgenError(f"the running window holds {len(gaps)} clk edges, fewer than 4")
    return gaps


def pulses(time, values, level: float, start: float, stop: float) -> list[tuple[float, float]]:
    """Whole pulses above level, as (rise, fall), within the window."""
    ups = _between(crossings(time, values, level, True), start, stop)
    downs = _between(crossings(time, values, level, False), start, stop)
    found = []
    for up in ups:
        later = downs[downs > up]
        if len(later) and not np.any((ups > up) & (ups < later[0])):
            found.append((float(up), float(later[0])))
    return found


def width_errors(record: Record, start: float, stop: float) -> list[float]:
    """|width(p1) - width(p2)| of each p1 pulse and the p2 pulse after it, in seconds."""
    half = 0.5 * record.vdd
    first = pulses(record.time, record.p1, half, start, stop)
    second = pulses(record.time, record.p2, half, start, stop)
    errors = []
    for rise, fall in first:
        following = [pulse for pulse in second if pulse[0] > fall]
        if following:
            other = following[0]
            errors.append(abs((fall - rise) - (other[1] - other[0])))
    if len(errors) < 2:
        raise ClockgenError(f"the running window holds {len(errors)} pairs of whole phase pulses, "
                            f"fewer than 2")
    return errors


def transitions(time, values, vdd: float, start: float, stop: float, rising: bool) -> list[float]:
    """10 % to 90 % times of the edges in one direction that lie wholly in the window."""
    low = _between(crossings(time, values, LOW * vdd, rising), start, stop)
    high = _between(crossings(time, values, HIGH * vdd, rising), start, stop)
    begins, ends = (low, high) if rising else (high, low)
    found = []
    for end in ends:
        earlier = begins[begins < end]
        if len(earlier):
            found.append(float(end - earlier[-1]))
    return found


def edge_times(record: Record, start: float, stop: float) -> tuple[float, float]:
    """Slowest 10 % to 90 % rise and fall of either phase."""
    result = []
    for rising in (True, False):
        times = []
        for phase in (record.p1, record.p2):
            found = transitions(record.time, phase, record.vdd, start, stop, rising)
            if not found:
                direction = "rise" if rising else "fall"
                raise ClockgenError(f"a phase has no whole {direction} in the running window")
            times += found
        result.append(max(times))
    return result[0], result[1]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(record: Record) -> dict:
    edges = clock_edges(record)
    clock_period = period(edges)
    power_down = pd_rise(record)

    stopped = holds(edges, clock_period, power_down)
    low_holds = [hold for hold in stopped if not hold.high]
    high_holds = [hold for hold in stopped if hold.high]
    if not low_holds or not high_holds:
        raise ClockgenError(f"the record holds {len(low_holds)} holds of clk low and "
                            f"{len(high_holds)} of clk high before pd rises, not one of each")

    # running clock, up to the first hold
    start = float(record.time[0]) + SETTLE * clock_period
    stop = stopped[0].start
    if stop - start < 2 * clock_period:
        raise ClockgenError("the clock runs for less than two periods after start-up")
    gaps = nonoverlaps(record, edges, clock_period, start, stop)
    tail = stop + RUN_TAIL * clock_period
    errors = width_errors(record, start, tail)
    rise, fall = edge_times(record, start, tail)

    # stopped clock
    held = {"p1": [], "p2": []}
    off, idle = [], []
    for hold in stopped:
        window = _window(record, 0.5 * (hold.start + hold.stop),
                         hold.stop - HOLD_GUARD * clock_period)
        on_phase, off_phase = (record.p2, record.p1) if hold.high else (record.p1, record.p2)
        held["p2" if hold.high else "p1"].append(float(np.min(on_phase[window])))
        off.append(float(np.max(off_phase[window])))
        times = record.time[window]
        idle.append(mean_over(record.time, record.supply_current, times[0], times[-1]))

    # power-down with the clock running
    window = _window(record, power_down + PD_SETTLE * clock_period, float(record.time[-1]))
    pd_level = float(max(np.max(record.p1[window]), np.max(record.p2[window])))
    ups = [edge.time for edge in edges
           if edge.rising and edge.time > power_down + PD_CURRENT * clock_period]
    if len(ups) < PD_PERIODS + 1:
        raise ClockgenError(f"clk runs {max(len(ups) - 1, 0)} whole periods in power-down, "
                            f"fewer than {PD_PERIODS}")
    pd_current = mean_over(record.time, record.supply_current, ups[0], ups[-1])

    return {"period": clock_period,
            "nonoverlap": min(gaps), "nonoverlap_max": max(gaps),
            "width_error": max(errors) / clock_period,
            "edge_rise": rise, "edge_fall": fall,
            "p1_held": min(held["p1"]), "p2_held": min(held["p2"]),
            "held_off": max(off), "idle_current": max(idle),
            "pd_level": pd_level, "pd_current": pd_current,
            "pd_periods": len(ups) - 1}
