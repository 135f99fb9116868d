# ---------------------------------------------------------------------------
# test_posts.py
# Post scripts on ngspice cases
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_post(root, script, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"scripts/{script}"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    match = FIGURE.match(lines[0])
    assert match and match.group(1) == name, lines[0]
    return float(match.group(2))


def assert_refused(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip()


def stage(cases, tmp_path, case, name):
    shutil.copy(cases / case, tmp_path / name)
    return tmp_path


# ---------------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------------

def test_thd_clean_sine(root, cases, tmp_path):
    result = run_post(root, "post_thd.py", stage(cases, tmp_path, "thd_clean.raw", "thd.raw"))
    assert figure(result, "thd_dbc") < -100


def test_thd_known_harmonics(root, cases, tmp_path):
    result = run_post(root, "post_thd.py", stage(cases, tmp_path, "thd_distorted.raw", "thd.raw"))
    assert figure(result, "thd_dbc") == pytest.approx(-59.031, abs=0.01)


def test_thd_missing_raw(root, tmp_path):
    assert_refused(run_post(root, "post_thd.py", tmp_path))


def test_thd_truncated_raw(root, cases, tmp_path):
    assert_refused(run_post(root, "post_thd.py",
                            stage(cases, tmp_path, "rc_tran_truncated.raw", "thd.raw")))


def test_thd_without_signoff_dir(root):
    assert_refused(run_post(root, "post_thd.py", None))


# ---------------------------------------------------------------------------
# Function
# ---------------------------------------------------------------------------

def test_function_gain_of_ten(root, cases, tmp_path):
    result = run_post(root, "post_function.py",
                      stage(cases, tmp_path, "function.raw", "function.raw"))
    assert figure(result, "gain_db") == pytest.approx(20.0, abs=0.001)


def test_function_missing_raw(root, tmp_path):
    assert_refused(run_post(root, "post_function.py", tmp_path))


def test_function_missing_input_vector(root, cases, tmp_path):
    assert_refused(run_post(root, "post_function.py",
                            stage(cases, tmp_path, "thd_clean.raw", "function.raw")))


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def pole_pair_margin():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 10 kHz, p2 = 10 MHz
    a0, p1, p2 = 1000.0, 10e3, 10e6
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2])
    crossing = float(np.sqrt(max(roots.real)))
    margin = 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))
    return crossing, margin


def test_loop_pole_pair(root, cases, tmp_path):
    result = run_post(root, "post_loop.py", stage(cases, tmp_path, "loop_pole_pair.raw", "loop.raw"))
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines())
    crossing, margin = pole_pair_margin()
    assert float(figures["phase_margin_deg"]) == pytest.approx(margin, abs=0.1)
    assert float(figures["crossover_mhz"]) == pytest.approx(crossing / 1e6, rel=0.005)


def test_loop_refuses_transient(root, cases, tmp_path):
    assert_refused(run_post(root, "post_loop.py", stage(cases, tmp_path, "thd_clean.raw", "loop.raw")))


def test_loop_missing_raw(root, tmp_path):
    assert_refused(run_post(root, "post_loop.py", tmp_path))


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def test_startup_known_rise(root, cases, tmp_path):
    result = run_post(root, "post_startup.py", stage(cases, tmp_path, "startup_rc.raw", "startup.raw"))
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines())
    # 5 us delay, then 2 us time constant into a 5% band
    assert float(figures["t_start_us"]) == pytest.approx(5 + 2 * np.log(20), rel=0.01)
    assert float(figures["i_ref_ua"]) == pytest.approx(105e-3 / 4.98e3 * 1e6, rel=0.001)


def test_startup_dead_bias_reads_whole_record(root, cases, tmp_path):
    result = run_post(root, "post_startup.py", stage(cases, tmp_path, "startup_dead.raw", "startup.raw"))
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines())
    # a dead bias must never get the short settling time of its leakage
    assert float(figures["t_start_us"]) == pytest.approx(40, rel=1e-6)
    assert "did not start" in result.stderr


def test_startup_truncated_raw(root, cases, tmp_path):
    assert_refused(run_post(root, "post_startup.py",
                            stage(cases, tmp_path, "rc_tran_truncated.raw", "startup.raw")))
