# ---------------------------------------------------------------------------
# test_chop.py
# Chopped-mode figures on made-up records
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from zamlo.chop import Timeline, figures, peak_to_peak, running_mean, time_to_band, window_mean

FCH  = 200e3
STEP = 1e-9


def timeline():
    period = 1 / FCH
    t_on = 15e-6
    t_off = t_on + 6 * period
    t_pd = t_off + 4 * period
    return Timeline(fch=FCH, t_on=t_on, t_off=t_off, t_pd=t_pd, n_settle=2)


def record(line, chopped_mean=0.2e-3, held_mean=0.0, ripple=20e-3, spike=0.0, current=1e-3,
           pd_current=20e-9):
    end = line.t_pd + 8 * line.period
    t = np.arange(0, end + STEP / 2, STEP)
    out = np.full_like(t, 0.9 + held_mean)
    chopping = (t >= line.t_on) & (t < line.t_off)
    phase = ((t - line.t_on) * FCH) % 1
    square = np.where(phase < 0.5, ripple / 2, -ripple / 2)
    out[chopping] = 0.9 + chopped_mean + square[chopping]
    if spike:
        out[np.argmin(np.abs(t - (line.t_on + 0.5 * line.period)))] += spike
    supply = np.where(t < line.t_pd, -current, -pd_current)
    return t, out, np.full_like(t, 0.9), supply


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1, 101)
    assert window_mean(t, t, 0.25, 0.75) == pytest.approx(0.5)


def test_window_outside_the_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="outside the record"):
        window_mean(t, t, 0.5, 1.5)


def test_peak_to_peak_needs_points():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="fewer than two points"):
        peak_to_peak(t, t, 0.51, 0.52)


def test_running_mean_of_a_square_wave_is_its_mean():
    t = np.arange(0, 20e-6, STEP)
    y = np.where(((t * FCH) % 1) < 0.5, 1.0, -1.0) + 0.3
    values = running_mean(t, y, 1 / FCH, np.array([10e-6, 12.3e-6, 17e-6]))
    assert values == pytest.approx(0.3, abs=1e-3)


def test_band_never_left_reads_zero():
    t = np.arange(0, 20e-6, STEP)
    assert time_to_band(t, np.zeros_like(t), 1 / FCH, 6e-6, 18e-6, 0.0) == 0.0


def test_band_entered_late_reads_the_entry():
    t = np.arange(0, 40e-6, STEP)
    y = np.where(t < 20e-6, 10e-3, 0.0)
    # the running mean over 5 us falls through 1 mV at 24.5 us
    assert time_to_band(t, y, 5e-6, 10e-6, 38e-6, 0.0) == pytest.approx(14.5e-6, abs=2e-9)


def test_band_still_left_at_the_end_fails():
    t = np.arange(0, 40e-6, STEP)
    y = np.where(t < 37e-6, 0.0, 10e-3)
    with pytest.raises(ValueError, match="still outside"):
        time_to_band(t, y, 5e-6, 10e-6, 39e-6, 0.0)


def test_figures_of_a_clean_record():
    line = timeline()
    result = figures(*record(line), line)
    assert result["offset_uv"] == pytest.approx(20, abs=0.1)
    assert result["offset_held_uv"] == pytest.approx(0, abs=0.1)
    assert result["ripple_mvpp"] == pytest.approx(20, abs=1e-6)
    assert result["pd_current_ua"] == pytest.approx(0.02, abs=1e-6)

    # a square wave half inside the running mean's window reads its half swing
    assert 0 < result["mode_change_us"] <= line.period * 1e6


def test_no_ripple_and_a_small_step_change_nothing():
    line = timeline()
    result = figures(*record(line, ripple=0.0), line)
    assert result["mode_change_us"] == 0


def test_a_spike_in_the_settling_periods_is_no_ripple():
    line = timeline()
    result = figures(*record(line, spike=0.5), line)
    assert result["ripple_mvpp"] == pytest.approx(20, abs=1e-6)


def test_a_mode_step_over_1_mv_takes_time():
    line = timeline()
    result = figures(*record(line, chopped_mean=3e-3), line)
    assert 0 < result["mode_start_us"] <= line.period * 1e6
    assert 0 < result["mode_stop_us"] <= line.period * 1e6


def test_too_few_measured_periods_fail():
    line = timeline()
    short = Timeline(fch=FCH, t_on=line.t_on, t_off=line.t_on + 5 * line.period,
                     t_pd=line.t_pd, n_settle=2)
    with pytest.raises(ValueError, match="four measured"):
        figures(*record(line), short)


def test_nan_in_the_record_fails():
    line = timeline()
    t, out, common, supply = record(line)
    out[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        figures(t, out, common, supply, line)
