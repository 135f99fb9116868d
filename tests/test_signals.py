# ---------------------------------------------------------------------------
# test_signals.py
# Harmonic fit, THD and gain on synthetic records
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from zamlo.signals import gain_db, harmonic_ratios, phase_deg, sine_fit, thd_dbc

FREQ        = 100e3
AMPLITUDE   = 0.5
SECOND_DBC  = -66.0
THIRD_DBC   = -72.0
SECOND      = AMPLITUDE * 10 ** (SECOND_DBC / 20)
THIRD       = AMPLITUDE * 10 ** (THIRD_DBC / 20)
EXPECTED_DB = 10 * np.log10((SECOND**2 + THIRD**2) / AMPLITUDE**2)


def uneven_time(periods=8, points_per_period=2000, seed=7):
    """Time points with steps spread over a factor of about 20, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1, 2.0, periods * points_per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * periods / (FREQ * time[-1])


def distorted(time, second=SECOND, third=THIRD):
    angle = 2 * np.pi * FREQ * time
    return (0.9 + AMPLITUDE * np.sin(angle + 0.3)
            + second * np.cos(2 * angle - 1.1) + third * np.sin(3 * angle + 2.0))


# ---------------------------------------------------------------------------
# Fit and THD
# ---------------------------------------------------------------------------

def test_fit_recovers_each_harmonic():
    time = uneven_time()
    fit = sine_fit(time, distorted(time), FREQ)
    assert fit["dc"] == pytest.approx(0.9, abs=1e-12)
    np.testing.assert_allclose(fit["amp"], [0, AMPLITUDE, SECOND, THIRD, 0, 0], atol=1e-12)
    assert fit["phase"][1] == pytest.approx(0.3 - np.pi / 2, abs=1e-9)
    assert fit["phase"][2] == pytest.approx(-1.1, abs=1e-6)
    assert fit["periods"] == 8


def test_thd_of_known_harmonics():
    time = uneven_time()
    assert thd_dbc(time, distorted(time), FREQ) == pytest.approx(EXPECTED_DB, abs=0.1)


def test_thd_tracks_a_doubled_harmonic():
    time = uneven_time()
    doubled = thd_dbc(time, distorted(time, second=2 * SECOND, third=2 * THIRD), FREQ)
    assert doubled - EXPECTED_DB == pytest.approx(20 * np.log10(2), abs=0.1)


def test_thd_sign_of_harmonic_does_not_matter():
    time = uneven_time()
    inverted = thd_dbc(time, distorted(time, second=-SECOND), FREQ)
    assert inverted == pytest.approx(EXPECTED_DB, abs=0.1)


def test_clean_sine_floor():
    time = uneven_time(periods=5, points_per_period=2000)
    clean = 0.9 + AMPLITUDE * np.sin(2 * np.pi * FREQ * time)
    assert thd_dbc(time, clean, FREQ) < -120


def test_thd_uses_last_periods():
    time = uneven_time(periods=8)
    signal = distorted(time)
    start_up = time < 3 / FREQ
    signal[start_up] += 0.05 * np.sin(4 * np.pi * FREQ * time[start_up])
    assert thd_dbc(time, signal, FREQ) > EXPECTED_DB + 20
    assert thd_dbc(time, signal, FREQ, periods=5) == pytest.approx(EXPECTED_DB, abs=0.1)


def test_record_just_short_of_whole_periods():
    time = uneven_time(periods=6)
    time = time * (1 - 1e-9)
    assert sine_fit(time, distorted(time), FREQ)["periods"] == 6


# ---------------------------------------------------------------------------
# Harmonic ratios
# ---------------------------------------------------------------------------

def test_ratios_give_level_and_phase_of_each_harmonic():
    time = uneven_time()
    ratios = harmonic_ratios(time, distorted(time), FREQ)
    first = 0.3 - np.pi / 2
    assert ratios[0] == 0 and ratios[1] == pytest.approx(1)
    assert abs(ratios[2]) == pytest.approx(SECOND / AMPLITUDE, rel=1e-9)
    assert ratios[2] / abs(ratios[2]) == pytest.approx(np.exp(1j * (-1.1 - 2 * first)),
                                                       abs=1e-6)
    assert 20 * np.log10(abs(ratios[3])) == pytest.approx(THIRD_DBC, abs=1e-6)


def test_ratios_do_not_depend_on_the_record_start():
    time = uneven_time()
    early = harmonic_ratios(time, distorted(time), FREQ)
    late = harmonic_ratios(time, distorted(time + 0.37 / FREQ), FREQ)
    np.testing.assert_allclose(late, early, atol=1e-12)


def test_ratios_of_two_records_subtract_to_the_part_added():
    time = uneven_time()
    angle = 2 * np.pi * FREQ * time
    added = 1e-5 * np.cos(2 * angle + 0.8)
    with_part = harmonic_ratios(time, distorted(time) + added, FREQ)
    without_part = harmonic_ratios(time, distorted(time), FREQ)
    expected = 1e-5 / AMPLITUDE * np.exp(1j * (0.8 - 2 * (0.3 - np.pi / 2)))
    assert (with_part - without_part)[2] == pytest.approx(expected, rel=1e-6)


def test_ratios_need_a_harmonic():
    time = uneven_time()
    with pytest.raises(ValueError, match="at least 2"):
        harmonic_ratios(time, distorted(time), FREQ, harmonics=1)


# ---------------------------------------------------------------------------
# Gain and phase
# ---------------------------------------------------------------------------

def test_gain_of_ten():
    time = uneven_time(periods=6)
    angle = 2 * np.pi * FREQ * time
    source = 0.05 * np.sin(angle) + 1e-4 * np.sin(2 * angle)
    assert gain_db(time, source, 10 * source, FREQ) == pytest.approx(20.0, abs=0.001)
    assert phase_deg(time, source, 10 * source, FREQ) == pytest.approx(0.0, abs=1e-6)


def test_inverted_output():
    time = uneven_time(periods=6)
    source = 0.05 * np.sin(2 * np.pi * FREQ * time + 0.7)
    assert gain_db(time, source, -10 * source, FREQ) == pytest.approx(20.0, abs=0.001)
    assert abs(phase_deg(time, source, -10 * source, FREQ)) == pytest.approx(180.0, abs=0.01)


def test_delayed_output_phase():
    time = uneven_time(periods=6)
    source = np.sin(2 * np.pi * FREQ * time)
    delayed = 0.5 * np.sin(2 * np.pi * FREQ * time - np.pi / 3)
    assert gain_db(time, source, delayed, FREQ, periods=4) == pytest.approx(-6.0206, abs=0.001)
    assert phase_deg(time, source, delayed, FREQ, periods=4) == pytest.approx(-60.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Refused records
# ---------------------------------------------------------------------------

def test_different_lengths():
    time = uneven_time(periods=4)
    with pytest.raises(ValueError, match="length"):
        thd_dbc(time, distorted(time)[:-1], FREQ)
    with pytest.raises(ValueError, match="length"):
        gain_db(time, distorted(time), distorted(time)[1:], FREQ)


def test_fewer_than_two_periods():
    time = uneven_time(periods=8)[:1800]
    with pytest.raises(ValueError, match="2 whole periods"):
        thd_dbc(time, distorted(time), FREQ)


def test_more_periods_than_recorded():
    time = uneven_time(periods=4)
    with pytest.raises(ValueError, match="4 whole periods"):
        thd_dbc(time, distorted(time), FREQ, periods=5)


def test_time_not_increasing():
    time = uneven_time(periods=4)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError, match="not strictly increasing"):
        gain_db(time, distorted(time), distorted(time), FREQ)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite(bad):
    time = uneven_time(periods=4)
    signal = distorted(time)
    signal[50] = bad
    with pytest.raises(ValueError, match="NaN or infinite"):
        thd_dbc(time, signal, FREQ)
    with pytest.raises(ValueError, match="NaN or infinite"):
        gain_db(time, signal, distorted(time), FREQ)


def test_steps_too_coarse_for_harmonics():
    time = np.linspace(0, 4 / FREQ, 33)
    with pytest.raises(ValueError, match="cannot resolve"):
        thd_dbc(time, distorted(time), FREQ, harmonics=5)
