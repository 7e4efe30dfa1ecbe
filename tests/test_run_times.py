"""Run times by bench from a sign-off's run folders."""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def run_folder(path, seconds):
    """A run folder whose deck was written at t = 1000 s and its log seconds later."""
    path.mkdir(parents=True)
    for name, moment in (("run.sp", 1000.0), ("run.log", 1000.0 + seconds)):
        (path / name).write_text("")
        os.utime(path / name, (moment, moment))


def test_times_of_known_runs(tmp_path):
    print("timing three runs of two benches")
    run_folder(tmp_path / "proof" / "tt", 600)
    run_folder(tmp_path / "proof" / "ss", 900)
    run_folder(tmp_path / "snm" / "tt_sample_1", 2)
    times = run_times.bench_times(tmp_path)
    assert sorted(times["proof"]) == pytest.approx([600, 900])
    text = run_times.table(times)
    assert "| proof | 2 | 750.0 | 25.0 |" in text
    assert text.splitlines()[-1] == "| total | | | 25 |"


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "proof" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="fewer than two files"):
        run_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no run folders"):
        run_times.bench_times(tmp_path / "absent")
