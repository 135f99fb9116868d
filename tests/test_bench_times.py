# ---------------------------------------------------------------------------
# test_bench_times.py
# Run times of deck and command benches
# ---------------------------------------------------------------------------

import importlib.util
import os

import pytest

START = 1_700_000_000.0


@pytest.fixture
def times(root):
    spec = importlib.util.spec_from_file_location("bench_times", root / "scripts" / "bench_times.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stamp(folder, name, seconds):
    path = folder / name
    path.write_text("")
    os.utime(path, (START + seconds, START + seconds))


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    stamp(folder, "run.sp", 0)
    stamp(folder, "cells.spice", 0)
    stamp(folder, "run.log", seconds)


def command_run(folder, seconds):
    folder.mkdir(parents=True)
    stamp(folder, "header.spice", 0)
    stamp(folder, "cells.spice", 0)
    stamp(folder, "model.sp", 1.5)
    stamp(folder, "command.log", seconds)


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def test_deck_run(times, tmp_path):
    deck_run(tmp_path / "tt", 2.5)
    assert times.run_seconds(tmp_path / "tt") == pytest.approx(2.5)


def test_command_run(times, tmp_path):
    command_run(tmp_path / "tt", 41.25)
    assert times.run_seconds(tmp_path / "tt") == pytest.approx(41.25)


@pytest.mark.parametrize("make, name", [
    (deck_run, "run.sp"), (deck_run, "run.log"),
    (command_run, "header.spice"), (command_run, "command.log"),
])
def test_missing_start_or_end(times, tmp_path, make, name):
    make(tmp_path / "tt", 3.0)
    (tmp_path / "tt" / name).unlink()
    with pytest.raises(FileNotFoundError, match=f"no {name}"):
        times.run_seconds(tmp_path / "tt")


def test_folder_with_neither(times, tmp_path):
    (tmp_path / "tt").mkdir()
    stamp(tmp_path / "tt", "cells.spice", 0)
    with pytest.raises(FileNotFoundError, match="neither"):
        times.run_seconds(tmp_path / "tt")


def test_log_older_than_header(times, tmp_path):
    command_run(tmp_path / "tt", -1.0)
    with pytest.raises(ValueError, match="older"):
        times.run_seconds(tmp_path / "tt")


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_table_holds_both_kinds(times, tmp_path, monkeypatch, capsys):
    deck_run(tmp_path / "loop" / "tt_temp_-40", 1.0)
    deck_run(tmp_path / "loop" / "tt_temp_85", 2.0)
    command_run(tmp_path / "model" / "tt", 30.0)
    monkeypatch.setattr("sys.argv", ["bench_times.py", str(tmp_path)])
    times.main()
    lines = capsys.readouterr().out.splitlines()
    assert "| loop | 2 | 1.00, 2.00 | tt_temp_-40, tt_temp_85 | 3.0 |" in lines
    assert "| model | 1 | 30.00 | tt | 30.0 |" in lines
    assert lines[-1] == "| all | | | | 33.0 |"


def test_table_stops_on_a_run_without_log(times, tmp_path, monkeypatch):
    deck_run(tmp_path / "loop" / "tt", 1.0)
    command_run(tmp_path / "model" / "tt", 30.0)
    (tmp_path / "model" / "tt" / "command.log").unlink()
    monkeypatch.setattr("sys.argv", ["bench_times.py", str(tmp_path)])
    with pytest.raises(FileNotFoundError, match="command.log"):
        times.main()
