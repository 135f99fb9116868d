# ---------------------------------------------------------------------------
# test_wake.py
# Power-down current, entry and wake-up on known records
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from test_posts import assert_refused, run_post, stage
from zamlo.wake import Record, WakeError, edges, figures, mean_over

STEP  = 10e-9
VCM   = 0.9
VDD   = 3.3
DIP   = 0.2
I_REF = 21e-6

# pd high from the start, low at 30 us, high at 55 us, low at 80 us
FALLS = (30e-6, 80e-6)
RISES = (55e-6,)
END   = 105e-6


def make_record(taus=(0.5e-6, 1e-6), currents=(3e-9, 5e-9), dead=None, o1_dip=-0.05):
    time = np.arange(0, END + STEP / 2, STEP)
    pd = np.where((time < FALLS[0]) | ((time >= RISES[0]) & (time < FALLS[1])), VDD, 0.0)
    out = np.full_like(time, VCM)
    i_ref = np.zeros_like(time)
    for index, (fall, tau) in enumerate(zip(FALLS, taus)):
        after = time >= fall
        out[after] = VCM - DIP * np.exp(-(time[after] - fall) / tau)
        if index != dead:
            i_ref[after] = I_REF
        else:
            i_ref[after] = 0.0
    supply_current = np.where(pd > 0, 0.0, 1.4e-3)
    supply_current[(time >= 20e-6) & (time <= 24e-6)] = currents[0]
    supply_current[(time >= 75e-6) & (time <= 79e-6)] = currents[1]
    o1 = np.where(pd > 0, 0.0, 1.2)
    o1[(time > RISES[0]) & (time < RISES[0] + 50e-9)] = o1_dip
    return Record(time=time, pd=pd, supply=np.full_like(time, VDD),
                  supply_current=supply_current, out=out, vcm=np.full_like(time, VCM),
                  i_ref=i_ref, o1=o1)


def settle(tau):
    return tau * math.log(DIP / 1e-3)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_edges():
    rising, falling = edges(make_record())
    assert rising == [0.0, pytest.approx(RISES[0])]
    assert falling == [pytest.approx(fall) for fall in FALLS]


@pytest.mark.parametrize("taus", [(0.5e-6, 1e-6), (1e-6, 0.5e-6)])
def test_worst_wake_time_in_both_orders(taus):
    result = figures(make_record(taus=taus))
    assert result["wake"] == pytest.approx(settle(1e-6), abs=2 * STEP)
    assert sorted(item["wake"] for item in result["wakes"]) == [
        pytest.approx(settle(0.5e-6), abs=2 * STEP), pytest.approx(settle(1e-6), abs=2 * STEP)]


@pytest.mark.parametrize("currents", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_worst_power_down_current_in_both_orders(currents):
    result = figures(make_record(currents=currents))
    assert result["pd_current"] == pytest.approx(5e-9, rel=1e-6)
    assert len(result["currents"]) == 2


def test_excursion_and_entry():
    result = figures(make_record())
    assert result["excursion"] == pytest.approx(DIP, rel=1e-3)
    assert result["o1_entry_min"] == pytest.approx(-0.05)
    assert len(result["entries"]) == 1


def test_dead_bias_reads_the_window_length():
    result = figures(make_record(dead=1))
    assert not result["wakes"][1]["woke"]
    assert result["wake"] == pytest.approx(END - FALLS[1], abs=2 * STEP)


def test_mean_over_a_ramp():
    time = np.linspace(0, 1, 101)
    assert mean_over(time, 2 * time, 0, 1) == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

def test_unequal_lengths_fail():
    record = make_record()
    with pytest.raises(WakeError):
        Record(time=record.time, pd=record.pd[:-1], supply=record.supply,
               supply_current=record.supply_current, out=record.out, vcm=record.vcm,
               i_ref=record.i_ref, o1=record.o1)


def test_nan_fails():
    record = make_record()
    out = record.out.copy()
    out[10] = np.nan
    with pytest.raises(WakeError):
        Record(time=record.time, pd=record.pd, supply=record.supply,
               supply_current=record.supply_current, out=out, vcm=record.vcm,
               i_ref=record.i_ref, o1=record.o1)


def test_pd_never_falling_fails():
    record = make_record()
    record.pd[:] = VDD
    with pytest.raises(WakeError):
        figures(record)


def test_short_power_down_fails():
    record = make_record()
    keep = record.time < 15e-6
    short = Record(**{name: values[keep] for name, values in vars(record).items()})
    short.pd[short.time > 10e-6] = 0.0
    with pytest.raises(WakeError):
        figures(short)


def test_truncated_raw_is_refused(root, cases, tmp_path):
    assert_refused(run_post(root, "post_wake.py",
                            stage(cases, tmp_path, "rc_tran_truncated.raw", "wake.raw")))


def test_missing_raw_is_refused(root, tmp_path):
    assert_refused(run_post(root, "post_wake.py", tmp_path))
