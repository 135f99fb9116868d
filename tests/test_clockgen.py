# ---------------------------------------------------------------------------
# test_clockgen.py
# Phase figures of the clockgen post script on known records
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from test_posts import assert_refused, run_post
from zamlo.clockgen import ClockgenError, Record, crossings, figures, mean_over

PERIOD = 5e-6
VDD    = 3.3
STEP   = 1e-9
CLOCK_EDGE = 3e-9
RAMP   = 20e-9          # 0 to vdd, so 16 ns from 10 % to 90 %
DELAY  = 5e-9           # clk's half-supply crossing to the falling phase's
LEAK   = 40e-12

# the bench's timeline, in periods
HOLD_LOW, HOLD_HIGH, RESUME, RESUME_ENABLE = 8.0, 10.25, 12.25, 12.3
PD_RISE, END = 13.25, 24.1


def trapezoid(time, points):
    """Piecewise-linear waveform through (time, value) points."""
    at, values = zip(*points)
    return np.interp(time, at, values)


def clock_points(end):
    """clk as the bench makes it: running, held low, held high, running."""
    points = [(0.0, 0.0)]
    for start in np.arange(0.5, END, 1.0) * PERIOD:
        stop = start + 0.5 * PERIOD
        if HOLD_LOW * PERIOD <= start < RESUME_ENABLE * PERIOD:
            continue
        points += [(start, 0.0), (start + CLOCK_EDGE, VDD), (stop, VDD), (stop + CLOCK_EDGE, 0.0)]
    rise, fall = HOLD_HIGH * PERIOD, RESUME * PERIOD
    points += [(rise, 0.0), (rise + CLOCK_EDGE, VDD), (fall, VDD), (fall + CLOCK_EDGE, 0.0)]
    points.append((end, 0.0))
    return sorted(points)


def phase_points(edges, level, end):
    """A phase from (half-supply time, rising) events, with RAMP edges."""
    points = [(0.0, level)]
    for middle, rising in edges:
        start, stop = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(middle - RAMP / 2, start), (middle + RAMP / 2, stop)]
    points.append((end, points[-1][1]))
    return points


def make_record(gap1=8e-9, gap2=8e-9, pd_stops=True, periodic_current=2e-6):
    end = END * PERIOD
    time = np.arange(0.0, end + STEP / 2, STEP)
    clk = trapezoid(time, clock_points(end))
    pd_time = PD_RISE * PERIOD
    pd = trapezoid(time, [(0.0, 0.0), (pd_time, 0.0), (pd_time + CLOCK_EDGE, VDD), (end, VDD)])

    ups = crossings(time, clk, VDD / 2, True)
    downs = crossings(time, clk, VDD / 2, False)
    p1, p2 = [], []
    for up in ups:
        if up > pd_time and pd_stops:
            continue
        p1.append((up + DELAY, False))
        p2.append((up + DELAY + gap2, True))
    for down in downs:
        if down > pd_time and pd_stops:
            continue
        p2.append((down + DELAY, False))
        p1.append((down + DELAY + gap1, True))
    if pd_stops:
        # clk is low when pd rises, so p1 is the phase that pd ends
        p1.append((pd_time + DELAY, False))
    p1 = trapezoid(time, phase_points(sorted(p1), VDD, end))
    p2 = trapezoid(time, phase_points(sorted(p2), 0.0, end))

    # the gates' charge, which comes back within each period, in power-down only
    current = np.full_like(time, LEAK)
    current += np.where(time > pd_time, periodic_current * np.sin(2 * np.pi * time / PERIOD), 0.0)
    return Record(time=time, clk=clk, pd=pd, p1=p1, p2=p2, supply=np.full_like(time, VDD),
                  supply_current=current)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_symmetric_phases():
    result = figures(make_record())
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["nonoverlap"] == pytest.approx(8e-9, abs=0.01e-9)
    assert result["nonoverlap_max"] == pytest.approx(8e-9, abs=0.01e-9)
    assert result["width_error"] == pytest.approx(0.0, abs=1e-6)
    assert result["edge_rise"] == pytest.approx(0.8 * RAMP, abs=0.01e-9)
    assert result["edge_fall"] == pytest.approx(0.8 * RAMP, abs=0.01e-9)


def test_unequal_gaps():
    result = figures(make_record(gap1=4e-9, gap2=12e-9))
    assert result["nonoverlap"] == pytest.approx(4e-9, abs=0.01e-9)
    assert result["nonoverlap_max"] == pytest.approx(12e-9, abs=0.01e-9)
    assert result["width_error"] == pytest.approx(8e-9 / PERIOD, rel=1e-3)


def test_overlap_reads_negative():
    result = figures(make_record(gap1=-6e-9))
    assert result["nonoverlap"] == pytest.approx(-6e-9, abs=0.01e-9)


def test_held_phases():
    result = figures(make_record())
    assert result["p1_held"] == pytest.approx(VDD)
    assert result["p2_held"] == pytest.approx(VDD)
    assert result["held_off"] == pytest.approx(0.0, abs=1e-12)
    assert result["idle_current"] == pytest.approx(LEAK, abs=0.05 * LEAK)


def test_power_down_level_and_current():
    result = figures(make_record())
    assert result["pd_level"] == pytest.approx(0.0, abs=1e-12)
    assert result["pd_periods"] >= 4
    # whole periods cancel the periodic current, which is 50,000 times the leakage
    assert result["pd_current"] == pytest.approx(LEAK, rel=0.05)


def test_phase_left_running_in_power_down():
    result = figures(make_record(pd_stops=False))
    assert result["pd_level"] == pytest.approx(VDD)


def test_mean_over_whole_periods():
    time = np.linspace(0.0, 10 * PERIOD, 10001)
    values = 1.0 + np.sin(2 * np.pi * time / PERIOD)
    assert mean_over(time, values, 1.3 * PERIOD, 4.3 * PERIOD) == pytest.approx(1.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Records that give no figure
# ---------------------------------------------------------------------------

def test_pd_never_rises():
    record = make_record()
    record.pd[:] = 0.0
    with pytest.raises(ClockgenError, match="pd rises 0 times"):
        figures(record)


def test_pd_falls_again():
    record = make_record()
    record.pd[-100:] = 0.0
    with pytest.raises(ClockgenError, match="falls again"):
        figures(record)


def test_clock_never_held():
    record = make_record()
    running = Record(time=record.time, clk=trapezoid(record.time, [
        point for start in np.arange(0.5, END, 1.0) * PERIOD
        for point in ((start, 0.0), (start + CLOCK_EDGE, VDD), (start + PERIOD / 2, VDD),
                      (start + PERIOD / 2 + CLOCK_EDGE, 0.0))]),
        pd=record.pd, p1=record.p1, p2=record.p2, supply=record.supply,
        supply_current=record.supply_current)
    with pytest.raises(ClockgenError, match="holds 0 holds"):
        figures(running)


def test_stuck_phase():
    record = make_record()
    record.p2[:] = 0.0
    with pytest.raises(ClockgenError, match="p2 never"):
        figures(record)


def test_record_cut_short():
    record = make_record()
    keep = record.time < 9 * PERIOD
    short = Record(**{name: values[keep] for name, values in vars(record).items()})
    with pytest.raises(ClockgenError):
        figures(short)


def test_nan_refused():
    record = make_record()
    p1 = record.p1.copy()
    p1[10] = np.nan
    with pytest.raises(ClockgenError, match="NaN"):
        Record(time=record.time, clk=record.clk, pd=record.pd, p1=p1, p2=record.p2,
               supply=record.supply, supply_current=record.supply_current)


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

NAMES = ["time", "v(clk)", "v(pd)", "v(p1)", "v(p2)", "v(vdd)", "i(vdd)"]


def write_raw(path, record):
    columns = [record.time, record.clk, record.pd, record.p1, record.p2, record.supply,
               -record.supply_current]
    lines = ["Title: clockgen test record", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(NAMES)}", f"No. Points: {len(record.time)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(NAMES)]
    lines.append("Binary:")
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + data)


def test_post_prints_every_figure(root, tmp_path):
    write_raw(tmp_path / "clockgen.raw", make_record(gap1=4e-9, gap2=12e-9))
    result = run_post(root, "post_clockgen.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values) == ["nonoverlap_ns", "nonoverlap_max_ns", "width_error_pct", "edge_ns",
                            "edge_fall_ns", "p1_held_v", "p2_held_v", "held_off_v",
                            "idle_current_na", "pd_phase_v", "pd_current_na"]
    assert float(values["nonoverlap_ns"]) == pytest.approx(4.0, abs=0.01)
    assert float(values["width_error_pct"]) == pytest.approx(0.16, abs=0.001)
    assert float(values["pd_current_na"]) == pytest.approx(LEAK * 1e9, rel=0.05)


def test_post_refuses_a_record_without_power_down(root, tmp_path):
    record = make_record()
    record.pd[:] = 0.0
    write_raw(tmp_path / "clockgen.raw", record)
    assert_refused(run_post(root, "post_clockgen.py", tmp_path))


def test_post_refuses_missing_raw(root, tmp_path):
    assert_refused(run_post(root, "post_clockgen.py", tmp_path))
