# ---------------------------------------------------------------------------
# test_chop_noise.py
# Chopped noise estimate on known spectra
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from noise_groups import GroupError
from zamlo.chop_noise import (FIT_FREQUENCIES, ChopNoiseError, Fit, band_mean, chop_sign,
                              chopped_estimate, demodulated, estimate, fit_spectrum, group_powers,
                              noise_record, read_fch, read_point, read_points, subgroup, welch)

FCH = 200e3
GAIN = 10.0

# 7 zeta(3) / pi^2: the flicker term's share at fch that lands at baseband
ZETA3 = 1.2020569031595942
FOLDED = 7 * ZETA3 / math.pi ** 2

# one device of each sub-group, with its model
DEVICES = {
    "pair":         ["xxc_x1_ma1.nsg13_hv_pmos", "xxc_x1_mb1.nsg13_hv_pmos"],
    "mirror":       ["xxc_x1_mc1.nsg13_hv_nmos", "xxc_x1_md2.nsg13_hv_nmos"],
    "CH2":          ["xxc_xk2_ms3.nsg13_hv_nmos"],
    "tail":         ["xxc_x1_mt.nsg13_hv_pmos"],
    "CH1":          ["xxc_xk1_ms1.nsg13_hv_nmos"],
    "second stage": ["xxc_x2_m7.nsg13_hv_nmos", "xxc_x2_rz.nr1"],
    "bias":         ["xxb_mn1.nsg13_hv_nmos"],
    "divider":      ["xxd_r1.nr1"],
    "rest":         ["xxf_m8.nsg13_hv_nmos", "xxk_mp2.nsg13_hv_pmos"],
}


def write_print(path, frequency, spectra):
    """A print file at one frequency; spectra maps a sub-group to its input-referred V^2/Hz."""
    lines = [f"frequency = {frequency:.10e}"]
    total = 0.0
    for group, names in DEVICES.items():
        share = spectra.get(group, lambda f: 1e-20)(frequency) / len(names)
        for name in names:
            value = math.sqrt(share) * GAIN
            total += value ** 2
            lines.append(f"onoise_n.xdut.{name} = {value:.12e}")
            lines.append(f"onoise_n.xdut.{name}_flicker = {value / 2:.12e}")
    lines.insert(1, f"inoise_spectrum = {math.sqrt(total) / GAIN:.12e}")
    lines.append(f"onoise_spectrum = {math.sqrt(total):.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, spectra, frequencies=FIT_FREQUENCIES, fch=FCH):
    for frequency in frequencies:
        write_print(folder / f"noise_{frequency:g}.txt", frequency, spectra)
    (folder / "chop_fch.txt").write_text(f"fch = {fch:g}\n")
    return folder


def white(level):
    return lambda f: level


def flicker(level, exponent=1.0):
    return lambda f: level / f ** exponent


# ---------------------------------------------------------------------------
# Demodulation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [10.0, 1e3, 10e3])
def test_a_white_floor_comes_back_unchanged(frequency):
    assert demodulated(Fit(30e-18, 0.0), frequency, FCH) == pytest.approx(30e-18, rel=1e-12)


@pytest.mark.parametrize("frequency", [10.0, 1e3])
def test_a_pure_flicker_inside_lands_at_085_of_its_value_at_fch(frequency):
    k = 5e-13
    folded = demodulated(Fit(0.0, k, 1.0), frequency, FCH)
    assert folded == pytest.approx(FOLDED * k / FCH, rel=1e-4)
    assert folded / (k / FCH) == pytest.approx(0.85, abs=0.005)


def test_the_flicker_sum_follows_fch():
    k = 5e-13
    assert demodulated(Fit(0.0, k), 10.0, 100e3) == pytest.approx(2 * demodulated(Fit(0.0, k), 10.0, 200e3),
                                                                 rel=1e-6)


def test_a_flicker_exponent_other_than_one_sums_every_odd_harmonic():
    k, exponent = 5e-13, 1.3
    expected = sum(4 / (math.pi * n) ** 2 * k * ((n * FCH - 10) ** -exponent + (n * FCH + 10) ** -exponent)
                   for n in range(1, 400001, 2))
    assert demodulated(Fit(0.0, k, exponent), 10.0, FCH) == pytest.approx(expected, rel=1e-6)


def test_a_group_outside_comes_back_as_it_went_in():
    outside = np.array([4.7e-9, 3.9e-9]) ** 2
    assert estimate([10.0, 1e3], outside, Fit(0.0, 0.0), FCH) == pytest.approx(outside, rel=1e-12)


@pytest.mark.parametrize("frequency", [0.0, -1.0, FCH, 3 * FCH])
def test_the_estimate_refuses_frequencies_outside_the_band(frequency):
    with pytest.raises(ValueError):
        demodulated(Fit(1e-17, 1e-13), frequency, FCH)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("white_level, k, exponent", [
    (20e-18, 7e-13, 1.0), (21e-18, 7.3e-13, 1.132), (5e-18, 2e-14, 0.85), (1e-18, 3e-12, 1.6),
])
def test_the_fit_recovers_a_synthetic_spectrum(white_level, k, exponent):
    frequencies = np.array(FIT_FREQUENCIES)
    fit = fit_spectrum(frequencies, white_level + k / frequencies ** exponent)
    assert fit.white == pytest.approx(white_level, rel=1e-4)
    assert fit.flicker == pytest.approx(k, rel=1e-4)
    assert fit.exponent == pytest.approx(exponent, abs=1e-4)


def test_a_white_spectrum_fits_with_no_flicker():
    fit = fit_spectrum(FIT_FREQUENCIES, [15e-18] * len(FIT_FREQUENCIES))
    assert fit.white == pytest.approx(15e-18, rel=1e-9)
    assert fit.flicker == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("frequencies, powers, problem", [
    ([10, 100, 1e3], [3e-16, 3e-17, 3e-18], "four frequencies"),
    ([10, 10, 100, 1e3], [3e-16, 3e-16, 3e-17, 3e-18], "four frequencies"),
    ([1, 10, 100, 1e3], [3e-15, 3e-16, 3e-17, 3e-18], "leave"),
    ([10, 100, 1e3, 1e4], [3e-16, 0.0, 3e-17, 3e-18], "positive"),
    ([10, 100, 1e3, 1e4], [3e-16, math.nan, 3e-17, 3e-18], "positive"),
])
def test_a_fit_that_cannot_be_made_fails(frequencies, powers, problem):
    with pytest.raises(ChopNoiseError, match=problem):
        fit_spectrum(frequencies, powers)


# ---------------------------------------------------------------------------
# Groups and prints
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("group, names", DEVICES.items())
def test_each_device_lies_in_its_group(group, names):
    for name in names:
        assert subgroup(f"n.xdut.{name}") == group


def test_a_device_under_a_wrapper_instance_keeps_its_group():
    assert subgroup("n.xdut.xl.xxc_xk2_ms1.nsg13_hv_nmos") == "CH2"


@pytest.mark.parametrize("device", [
    "n.xdut.xxc_x1_mz1.nsg13_hv_pmos", "n.xdut.xxq_m1.nsg13_hv_nmos", "n.xdut.xc.x1.ma1.nsg13_hv_pmos",
    "n.xbench.xxc_x1_ma1.nsg13_hv_pmos", "n.xxc_x1_ma1",
])
def test_a_device_that_matches_no_group_fails(device):
    with pytest.raises(ChopNoiseError):
        subgroup(device)


def test_a_group_with_no_device_fails():
    devices = {f"n.xdut.{name}": 1e-9 for group, names in DEVICES.items() if group != "CH1" for name in names}
    with pytest.raises(ChopNoiseError, match="no device of the channel lies in CH1"):
        group_powers(devices, GAIN)


def test_a_print_is_read_into_input_referred_groups(tmp_path):
    spectra = {"pair": white(20e-18), "divider": white(15e-18)}
    point = read_point(write_print(tmp_path / "noise.txt", 1e3, spectra))
    assert point.frequency == 1e3
    assert point.gain == pytest.approx(GAIN, rel=1e-9)
    assert point.groups["pair"] == pytest.approx(20e-18, rel=1e-9)
    assert point.side("outside") == pytest.approx(15e-18 + 5e-20, rel=1e-9)
    assert point.total == pytest.approx(20e-18 + 15e-18 + 7e-20, rel=1e-9)


def edit_print(tmp_path, old, new):
    path = write_print(tmp_path / "noise.txt", 1e3, {"pair": white(20e-18)})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, problem", [
    ("onoise_spectrum = ", "onoise_total = ", "part of no device total"),
    ("onoise_n.xdut.xxc_x1_ma1.nsg13_hv_pmos = ", "onoise_n.xdut.xxc_x1_ma1.nsg13_hv_pmos: ", "unread line"),
    ("onoise_n.xdut.xxd_r1.nr1 = ", "onoise_n.xdut.xxd_r1.nr1 = nan #", "unread line"),
    ("onoise_n.xdut.xxd_r1.nr1 = ", "onoise_n.xdut.xxd_r1.nr1 = -", "unread line"),
    ("onoise_n.xdut.xxc_x2_m7.nsg13_hv_nmos = ", "onoise_n.xdut.xxc_x2_m7.nsg13_lv_nmos = ",
     "part of no device total"),
    ("frequency = ", "", "unread line"),
])
def test_a_line_that_is_not_understood_fails(tmp_path, old, new, problem):
    with pytest.raises(ChopNoiseError, match=problem):
        read_point(edit_print(tmp_path, old, new))


def test_a_missing_total_fails(tmp_path):
    path = write_print(tmp_path / "noise.txt", 1e3, {"pair": white(20e-18)})
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("inoise_spectrum")))
    with pytest.raises(GroupError, match="no inoise_spectrum"):
        read_point(path)


def test_a_missing_device_total_fails(tmp_path):
    path = write_print(tmp_path / "noise.txt", 1e3, {"pair": white(20e-18)})
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("onoise_n.xdut.xxc_x1_ma1.nsg13_hv_pmos =")))
    with pytest.raises(GroupError):
        read_point(path)


def test_a_missing_print_fails(tmp_path):
    with pytest.raises(ChopNoiseError, match="can't be read"):
        read_point(tmp_path / "absent.txt")
    with pytest.raises(ChopNoiseError, match="holds no"):
        read_points(tmp_path)


@pytest.mark.parametrize("text", ["", "fch = \n", "fch = fast\n", "fch = 0\n", "fch = 2e5\nfch = 1e5\n",
                                  "fch read 200000\n"])
def test_an_unread_fch_fails(tmp_path, text):
    (tmp_path / "chop_fch.txt").write_text(text)
    with pytest.raises(ChopNoiseError):
        read_fch(tmp_path / "chop_fch.txt")


# ---------------------------------------------------------------------------
# Whole estimate
# ---------------------------------------------------------------------------

def test_the_estimate_keeps_the_outside_and_folds_the_inside(tmp_path):
    inside = {"pair": lambda f: 16e-18 + 5e-13 / f, "mirror": lambda f: 4e-18 + 2e-13 / f,
              "CH2": white(2.5e-18)}
    outside = {"divider": white(15e-18), "bias": flicker(2e-16), "CH1": white(7e-18)}
    points = read_points(write_run(tmp_path, {**inside, **outside}))
    result = chopped_estimate(points, read_fch(tmp_path / "chop_fch.txt"))

    fit = result.fits["inside"]
    assert fit.white == pytest.approx(22.5e-18 + 3e-20, rel=1e-3)
    assert fit.flicker == pytest.approx(7e-13, rel=1e-3)
    assert fit.exponent == pytest.approx(1.0, abs=1e-3)
    for frequency in (10.0, 1e3):
        kept = 15e-18 + 2e-16 / frequency + 7e-18 + 5 * 1e-20
        folded = 22.5e-18 + 3e-20 + FOLDED * 7e-13 / FCH
        assert result.chopped(frequency) == pytest.approx(kept + folded, rel=1e-3)


def test_the_estimate_needs_every_fit_frequency(tmp_path):
    points = read_points(write_run(tmp_path, {}, frequencies=FIT_FREQUENCIES[:-1]))
    with pytest.raises(ChopNoiseError, match="no print at 100000 Hz"):
        chopped_estimate(points, FCH)


# ---------------------------------------------------------------------------
# Seeded record for the transient cross-check
# ---------------------------------------------------------------------------

STEP = 50e-9
INSIDE = Fit(21e-18, 7.3e-13, 1.13)


@pytest.fixture(scope="module")
def record():
    return noise_record(INSIDE, STEP, 2 ** 21, seed=1)


def test_the_record_is_seeded(record):
    assert np.array_equal(noise_record(INSIDE, STEP, 2 ** 21, seed=1), record)
    assert not np.allclose(noise_record(INSIDE, STEP, 2 ** 21, seed=2), record)


@pytest.mark.parametrize("low, high", [(20e3, 40e3), (300e3, 600e3), (2e6, 4e6)])
def test_the_record_follows_its_fit(record, low, high):
    frequencies, density = welch(record, STEP, 80000)
    chosen = (frequencies >= low) & (frequencies <= high)
    assert band_mean(frequencies, density, low, high) == pytest.approx(np.mean(INSIDE(frequencies[chosen])),
                                                                     rel=0.05)


def test_the_chopping_sign_follows_the_clock():
    period = 1 / FCH
    times = np.array([0.1, 0.3, 0.6, 0.9, 1.3, 1.8]) * period + 0.25 * period
    assert list(chop_sign(times, FCH, 0.25 * period)) == [-1, -1, 1, 1, -1, 1]


def test_a_chopped_record_lands_at_the_estimate():
    count = 2 ** 22
    chopped = noise_record(INSIDE, STEP, count, seed=1) * chop_sign(np.arange(count) * STEP, FCH, 1.25e-6)
    frequencies, density = welch(chopped, STEP, 80000)
    assert band_mean(frequencies, density, 500, 4000) == pytest.approx(demodulated(INSIDE, 1e3, FCH), rel=0.1)


def test_a_band_on_the_first_bin_is_refused(record):
    frequencies, density = welch(record, STEP, 80000)
    with pytest.raises(ValueError, match="first bin"):
        band_mean(frequencies, density, 250, 4000)


# ---------------------------------------------------------------------------
# Bench and post script
# ---------------------------------------------------------------------------

def test_the_bench_prints_at_the_fit_frequencies(root):
    deck = (root / "benches" / "chop_noise.sp").read_text()
    found = re.search(r"^foreach freq (.+)$", deck, re.MULTILINE)
    assert found, "no foreach over the frequencies"
    scale = {"": 1, "k": 1e3, "meg": 1e6}
    listed = [float(number) * scale[unit] for number, unit in
              (re.fullmatch(r"([\d.]+)(k|meg|)", item).groups() for item in found[1].split())]
    assert listed == list(FIT_FREQUENCIES)


def run_post(root, folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "scripts/post_chop_noise.py"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_the_post_script_prints_the_estimate_and_the_held_clock_figures(root, tmp_path):
    spectra = {"pair": lambda f: 20e-18 + 7e-13 / f, "divider": white(15e-18)}
    values = figures(run_post(root, write_run(tmp_path, spectra, fch=100e3)))
    kept, folded = 15e-18 + 7e-20, 20e-18 + 3e-20 + FOLDED * 7e-13 / 100e3
    assert values["vn_10_estimate_nv"] == pytest.approx(math.sqrt(kept + folded) * 1e9, rel=1e-3)
    assert values["vn_1k_estimate_nv"] == pytest.approx(math.sqrt(kept + folded) * 1e9, rel=1e-3)
    for name, frequency in (("vn_10_nv", 10), ("vn_1k_nv", 1e3), ("vn_100k_nv", 100e3)):
        held = 35e-18 + 7e-13 / frequency + 10e-20
        assert values[name] == pytest.approx(math.sqrt(held) * 1e9, rel=1e-3)
    assert values["inside_flicker_1hz_nv"] == pytest.approx(math.sqrt(7e-13) * 1e9, rel=1e-3)
    assert values["outside_white_nv"] == pytest.approx(math.sqrt(kept) * 1e9, rel=1e-3)
    assert values["fch_khz"] == 100
    assert (tmp_path / "chop_noise_groups.txt").is_file()


@pytest.mark.parametrize("remove", ["chop_fch.txt", "noise_10.txt", "noise_100000.txt"])
def test_the_post_script_refuses_a_run_with_a_file_missing(root, tmp_path, remove):
    write_run(tmp_path, {"pair": flicker(7e-13)})
    (tmp_path / remove).unlink()
    result = run_post(root, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip()


def test_the_source_replays_a_piece_of_the_record_in_ngspice(tmp_path):
    import chop_noise_check

    record = noise_record(INSIDE, STEP, 200, seed=3)
    chop_noise_check.write_source(record, tmp_path / "inside_noise.spice", piece=80 * STEP,
                                  settle=39 * STEP)
    (tmp_path / "replay.sp").write_text("\n".join([
        "Record replay", ".param piece = 1", ".include inside_noise.spice", "rload noise 0 1k",
        ".tran {noise_step} {noise_stop} 0 {noise_step}",
        ".control", "run", "set filetype=ascii", "wrdata replay.txt v(noise)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    times, values = np.loadtxt(tmp_path / "replay.txt", unpack=True)
    assert times[-1] == pytest.approx(119 * STEP, rel=1e-9)
    # piece 1 starts at the record's point 80, between points as the record's straight line
    expected = np.interp(times + 80 * STEP, np.arange(200) * STEP, record)
    assert values == pytest.approx(expected, rel=1e-5, abs=1e-6 * np.max(np.abs(record)))


def test_a_piece_that_stops_short_gives_ngspices_reason(tmp_path):
    import chop_noise_check

    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n"
                                      "doAnalyses: TRAN:  Timestep too small; time = 0.002\n"
                                      "run simulation(s) aborted\n")
    assert chop_noise_check.stop_reason(tmp_path).startswith("doAnalyses: TRAN:  Timestep too small")
    (tmp_path / "run.log").write_text("nothing said\n")
    assert chop_noise_check.stop_reason(tmp_path) == "its log gives no reason"


def test_a_record_with_no_whole_piece_fails(tmp_path):
    import chop_noise_check

    with pytest.raises(chop_noise_check.CheckError, match="no piece of the record is whole"):
        chop_noise_check.transient_output([tmp_path], 10)
