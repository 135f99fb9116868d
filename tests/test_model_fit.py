# ---------------------------------------------------------------------------
# test_model_fit.py
# Model fits on responses with known parameters
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import model_bench
from zamlo import model_fit
from zamlo.model_fit import FitError
from zamlo.model_runs import BenchError, open_loop
from zamlo.rawfile import RawFileError, read_plot

FREQ = np.logspace(0, 9, 9 * 40 + 1)


# ---------------------------------------------------------------------------
# Open loop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("a0, p1, p2, fz", [
    (5e4, 750.0, 45e6, 70e6),
    (2e4, 3e3, 30e6, -90e6),
    (1e5, 300.0, 120e6, 230e6),
])
def test_known_response(a0, p1, p2, fz):
    fit = model_fit.fit_open_loop(FREQ, model_fit.response(FREQ, a0, p1, p2, fz), 10, 20e6)
    assert fit["a0"] == pytest.approx(a0, rel=1e-6)
    assert fit["p1_hz"] == pytest.approx(p1, rel=1e-6)
    assert fit["p2_hz"] == pytest.approx(p2, rel=1e-4)
    assert fit["fz_hz"] == pytest.approx(fz, rel=1e-4)
    assert fit["gbw_hz"] == pytest.approx(a0 * p1, rel=1e-6)


def test_ngspice_case(cases):
    plot = read_plot(cases / "model_open_loop.raw", "ac")
    gain = plot["v(n2)"] / plot["v(in)"]
    fit = model_fit.fit_open_loop(plot["frequency"], gain, 10, 20e6)
    assert fit["a0"] == pytest.approx(4e4, rel=1e-5)
    assert fit["p1_hz"] == pytest.approx(1e3, rel=1e-5)
    assert fit["p2_hz"] == pytest.approx(40e6, rel=1e-4)
    assert fit["fz_hz"] == pytest.approx(80e6, rel=1e-4)


def test_doubled_pole_and_flipped_zero_are_seen():
    base = model_fit.fit_open_loop(FREQ, model_fit.response(FREQ, 5e4, 750, 45e6, 70e6),
                                   10, 20e6)
    doubled = model_fit.fit_open_loop(FREQ, model_fit.response(FREQ, 5e4, 1500, 45e6, 70e6),
                                      10, 20e6)
    flipped = model_fit.fit_open_loop(FREQ, model_fit.response(FREQ, 5e4, 750, 45e6, -70e6),
                                      10, 20e6)
    assert doubled["gbw_hz"] == pytest.approx(2 * base["gbw_hz"], rel=1e-4)
    assert flipped["fz_hz"] == pytest.approx(-base["fz_hz"], rel=1e-4)


def test_extra_pole_refused():
    response = model_fit.response(FREQ, 5e4, 750, 45e6, 70e6) / (1 + 1j * FREQ / 5e6)
    with pytest.raises(FitError, match="leaves the response"):
        model_fit.fit_open_loop(FREQ, response, 10, 50e6)


def test_garbled_open_loop_refused():
    response = model_fit.response(FREQ, 5e4, 750, 45e6, 70e6)
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(FitError, match="NaN"):
        model_fit.fit_open_loop(FREQ, broken, 10, 20e6)
    with pytest.raises(FitError, match="shape"):
        model_fit.fit_open_loop(FREQ[:-1], response, 10, 20e6)
    with pytest.raises(FitError, match="only"):
        model_fit.fit_open_loop(FREQ, response, 10, 12)
    with pytest.raises(FitError, match="not positive"):
        model_fit.fit_open_loop(FREQ, -response, 10, 20e6)


def test_band_narrowed_past_higher_poles():
    # two poles and a zero, then a complex pole pair at 120 MHz that no
    # two-pole fit can follow
    pair = 1 + 1j * FREQ / (120e6 * 0.3) - (FREQ / 120e6) ** 2
    response = model_fit.response(FREQ, 5e4, 7.4e3, 37e6, -300e6) / pair
    with pytest.raises(FitError):
        model_fit.fit_open_loop(FREQ, response, 10, 150e6, strict=False)
    fit = model_fit.fit_open_loop_bands(FREQ, response, 10, [150e6, 3e6])
    assert fit["band_hz"] == (10, 3e6)
    assert fit["gbw_hz"] == pytest.approx(5e4 * 7.4e3, rel=0.01)


def test_mirror_doublet_found():
    # the doublet of the resized core at tt: mirror pole below the crossing,
    # zero of the nulling resistor near it, second pole well above
    response = model_fit.response(FREQ, 7e4, 1.2e3, 35e6, 10.7e6, fm_hz=6.4e6)
    with pytest.raises(FitError):
        model_fit.fit_open_loop(FREQ, response, 10, 38e6)
    fit = model_fit.fit_open_loop_bands(FREQ, response, 10, [38e6, 23e6])
    assert fit["band_hz"] == (10, 38e6)
    assert fit["fm_hz"] == pytest.approx(6.4e6, rel=0.03)
    assert fit["fz_hz"] == pytest.approx(10.7e6, rel=0.03)
    assert fit["gbw_hz"] == pytest.approx(7e4 * 1.2e3, rel=0.01)
    assert fit["error_db"] < 0.1 and fit["error_deg"] < 1


def test_doublet_of_the_model_card():
    # half the signal through a pole at fm: unity at DC, one half far above
    assert model_fit.mirror_doublet([1.0], 6.4e6)[0] == pytest.approx(1, abs=1e-6)
    assert abs(model_fit.mirror_doublet([1e12], 6.4e6)[0]) == pytest.approx(0.5, rel=1e-4)


def test_every_band_refused():
    response = -model_fit.response(FREQ, 5e4, 750, 45e6, 70e6)
    with pytest.raises(FitError, match="band to 2e[+]07 Hz.*band to 1e[+]07 Hz"):
        model_fit.fit_open_loop_bands(FREQ, response, 10, [20e6, 10e6])


def test_loop_crossing():
    response = model_fit.response(FREQ, 5e4, 750, 1e12, 1e15)
    assert model_fit.loop_crossing(FREQ, response, 0.1) == pytest.approx(3.75e6, rel=0.01)
    with pytest.raises(FitError, match="does not fall"):
        model_fit.loop_crossing(FREQ, response, 1e6)


def test_missing_raw_files_refused(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        open_loop(tmp_path)


def test_truncated_raw_refused(cases, tmp_path):
    content = (cases / "model_open_loop.raw").read_bytes()
    (tmp_path / "model_open_loop.raw").write_bytes(content[: len(content) * 2 // 3 + 3])
    with pytest.raises(RawFileError, match="truncated"):
        read_plot(tmp_path / "model_open_loop.raw", "ac")


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

NOISE_FREQ = [10.0, 1e3, 1e5]


@pytest.mark.parametrize("white, flicker, exponent", [
    (5e-9, 25e-9, 1.10),
    (4e-9, 20e-9, 0.76),
    (8e-9, 60e-9, 1.60),
])
def test_known_noise(white, flicker, exponent):
    density = model_fit.noise_density(NOISE_FREQ, white, flicker, exponent)
    fit = model_fit.fit_noise(NOISE_FREQ, density)
    assert fit["en_white"] == pytest.approx(white, rel=1e-9)
    assert fit["en_flicker_1k"] == pytest.approx(flicker, rel=1e-9)
    assert fit["af"] == pytest.approx(exponent, rel=1e-9)


def test_noise_at_other_points():
    freq = [100.0, 1e4, 1e6]
    density = model_fit.noise_density(freq, 5e-9, 25e-9, 0.9)
    fit = model_fit.fit_noise(freq, density)
    assert fit["en_flicker_1k"] == pytest.approx(25e-9, rel=1e-9)
    assert fit["af"] == pytest.approx(0.9, rel=1e-9)


def test_doubled_flicker_is_seen():
    base = model_fit.fit_noise(NOISE_FREQ, model_fit.noise_density(NOISE_FREQ, 5e-9, 25e-9, 1))
    doubled = model_fit.fit_noise(NOISE_FREQ,
                                  model_fit.noise_density(NOISE_FREQ, 5e-9, 50e-9, 1))
    assert doubled["en_flicker_1k"] == pytest.approx(2 * base["en_flicker_1k"], rel=1e-9)
    assert doubled["en_white"] == pytest.approx(base["en_white"], rel=1e-9)


@pytest.mark.parametrize("freq, density, reason", [
    (NOISE_FREQ, [5e-9, 5e-9, 5e-9], "do not fall"),
    (NOISE_FREQ, [5e-9, 10e-9, 20e-9], "do not fall"),
    (NOISE_FREQ, [50e-9, -20e-9, 6e-9], "positive"),
    ([10.0, 100.0, 1e5], [50e-9, 20e-9, 6e-9], "evenly spaced"),
    ([10.0, 1e3], [50e-9, 20e-9], "three points"),
    (NOISE_FREQ, [50e-9, float("nan"), 6e-9], "NaN"),
    (NOISE_FREQ, [100e-9, 30e-9, 3e-9], "not both positive"),
])
def test_garbled_noise_refused(freq, density, reason):
    with pytest.raises(FitError, match=reason):
        model_fit.fit_noise(freq, density)


# ---------------------------------------------------------------------------
# Output stage and slew
# ---------------------------------------------------------------------------

def follower(x, gain, a2, a3, idle=0.9):
    return idle + gain * (x + a2 * x**2 + a3 * x**3)


@pytest.mark.parametrize("a2, a3", [(0.02, -0.008), (-0.03, 0.004)])
def test_known_output_stage(a2, a3):
    x = np.linspace(-1, 1, 1001)
    fit = model_fit.fit_output_stage(x, follower(x, 0.80, a2, a3), follower(x, 0.83, 0, 0), 0.6)
    assert fit["gain_loaded"] == pytest.approx(0.80, rel=1e-9)
    assert fit["gout"] == pytest.approx(0.83, rel=1e-9)
    assert fit["a2"] == pytest.approx(a2, rel=1e-6)
    assert fit["a3"] == pytest.approx(a3, rel=1e-6)


def test_short_sweep_refused():
    x = np.linspace(-0.5, 0.5, 501)
    with pytest.raises(FitError, match="ends before"):
        model_fit.fit_output_stage(x, follower(x, 0.8, 0.02, 0), follower(x, 0.83, 0, 0), 0.6)
    x = np.linspace(0.1, 1, 501)
    with pytest.raises(FitError, match="idle point"):
        model_fit.fit_output_stage(x, follower(x, 0.8, 0.02, 0), follower(x, 0.83, 0, 0), 0.6)


def test_output_resistance():
    current = np.linspace(-100e-6, 100e-6, 41)
    assert model_fit.output_resistance(current, 0.9 + 150 * current) == pytest.approx(150)


def test_known_slew():
    t = np.linspace(0, 1e-6, 1001)
    rising = np.clip(0.9 + 45e6 * (t - 0.1e-6), 0.9, 2.0)
    assert model_fit.slew_rate(t, rising, 0.1e-6, 1.1, 1.8) == pytest.approx(45e6, rel=1e-6)
    falling = np.clip(2.0 - 60e6 * (t - 0.1e-6), 0.0, 2.0)
    assert model_fit.slew_rate(t, falling, 0.1e-6, 1.6, 0.4) == pytest.approx(-60e6, rel=1e-6)
    with pytest.raises(FitError, match="never reaches"):
        model_fit.slew_rate(t, rising, 0.1e-6, 1.1, 2.5)


# ---------------------------------------------------------------------------
# Parameters and twin
# ---------------------------------------------------------------------------

def parameters(**changes):
    loop = {"a0": 5e4, "p1_hz": 760.0, "p2_hz": 42e6, "fz_hz": 67e6, "fm_hz": 6.4e6,
            "gbw_hz": 3.8e7}
    measured = {"slew_v_per_s": 50e6, "vos": 50e-6, "vout_idle": 0.9, "vol": 0.03,
                "voh": 2.0, "rout": 150.0, "cin_diff": 1.3e-12, "cin_cm": 1.9e-12}
    noise = {"en_white": 5e-9, "en_flicker_1k": 25e-9, "af": 1.1, "en_stage2": 300e-9,
             "fc_stage2": 3e6}
    output = {"gain_loaded": 0.80, "gout": 0.83, "a2": 0.02, "a3": -0.008}
    for group in (loop, measured, noise, output):
        group.update((key, value) for key, value in changes.items() if key in group)
    return model_fit.model_parameters(loop, measured, noise, output)


def test_parameters_from_fits():
    result = parameters()
    cc = model_fit.C1_FARAD
    assert result["gm1"] == pytest.approx(2 * math.pi * 3.8e7 * cc)
    assert result["itail"] == pytest.approx(50e6 * cc)
    assert result["r1"] == pytest.approx(5e4 / result["gm1"])
    assert result["gm2"] * result["r2"] * 0.80 == pytest.approx(1)
    assert result["c2"] == pytest.approx(1 / (2 * math.pi * 42e6 * result["r2"]))
    assert result["fm"] == pytest.approx(6.4e6)

    # the polynomial behind rout lands on the measured limits
    for name, measured in (("vol", 0.03), ("voh", 2.0)):
        x = (result[name] - 0.9) / 0.83
        source = 0.9 + 0.83 * (x + 0.02 * x**2 - 0.008 * x**3)
        assert 0.9 + (source - 0.9) * 0.80 / 0.83 == pytest.approx(measured, abs=1e-9)


@pytest.mark.parametrize("change, name", [
    ({"gout": 2.0}, "gout"),
    ({"af": 3.5}, "af"),
    ({"vos": 0.2}, "vos"),
    ({"rout": 0.01}, "rout"),
    ({"en_stage2": 1e-3}, "en_stage2"),
    ({"fc_stage2": 10.0}, "fc_stage2"),
])
def test_parameter_out_of_range_refused(change, name):
    with pytest.raises(FitError, match=f"parameter {name} "):
        parameters(**change)


def test_model_card():
    card = model_fit.model_card("zamlo_fit", {"gm1": 1.2e-3, "fz": -6.7e7})
    assert card.splitlines() == [".model zamlo_fit zamlo_opamp", "+ gm1 = 0.0012",
                                 "+ fz  = -67000000"]


def test_twin_windows():
    clean = {"gbw_hz": model_bench.CLEAN_GBW_HZ, "fz_hz": model_bench.CLEAN_FZ_HZ}
    model_bench.judge_twin(clean)
    for changes in ({"gbw_hz": 4 * clean["gbw_hz"]}, {"gbw_hz": 0.5 * clean["gbw_hz"]},
                    {"fz_hz": -clean["fz_hz"]}, {"fz_hz": 2.5 * clean["fz_hz"]}):
        with pytest.raises(BenchError, match=model_bench.TWIN_PHRASE):
            model_bench.judge_twin(dict(clean, **changes))
