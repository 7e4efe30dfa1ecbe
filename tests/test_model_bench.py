"""Tests of the model bench's measurements."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zamsense import model, model_sim
from zamsense.model import ModelBenchError
from zamsense.search import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def reads(*pairs):
    """Column reads of (split in volts, sense delay in seconds), one a SAE delay."""
    return [{"split": split, "sense": sense, "delay": number} for number, (split, sense) in enumerate(pairs)]


# sense fit

def test_sense_fit_known_line():
    # 0.5 ns at 200 mV and 0.4 ns at 800 mV: tau = 0.1 ns / ln 4
    base, tau = model.sense_fit(reads((0.2, 0.5e-9), (0.8, 0.4e-9)))
    assert tau == pytest.approx(0.1e-9 / math.log(4), rel=1e-9)
    assert base + tau * math.log(1 / 0.2) == pytest.approx(0.5e-9, rel=1e-9)
    assert base + tau * math.log(1 / 0.8) == pytest.approx(0.4e-9, rel=1e-9)


def test_sense_fit_either_order():
    early_first = model.sense_fit(reads((0.2, 0.5e-9), (0.8, 0.4e-9)))
    late_first = model.sense_fit(reads((0.8, 0.4e-9), (0.2, 0.5e-9)))
    assert early_first == pytest.approx(late_first)


def test_sense_fit_needs_two_splits():
    with pytest.raises(ModelBenchError, match="larger split"):
        model.sense_fit(reads((0.3, 0.5e-9), (0.3, 0.4e-9)))
    with pytest.raises(ModelBenchError, match="two are needed"):
        model.sense_fit(reads((0.3, 0.5e-9)))


# edges

def linear_wave(points, step=1e-12, stop=20e-9):
    time = np.arange(0, stop, step)
    return {"time": time, "v(x)": np.interp(time, *zip(*points))}


def test_edge_time_of_a_ramp():
    # a 1 ns ramp from 0 to 1.8 V has a 10-90% time of 0.8 ns, rising and falling
    waves = linear_wave([(0, 0), (4.5e-9, 0), (5.5e-9, 1.8), (10e-9, 1.8), (12e-9, 0)])
    assert model.edge_time(waves, "v(x)", 1.8, False, 1e-9) == pytest.approx(0.8e-9, rel=1e-3)
    assert model.edge_time(waves, "v(x)", 1.8, True, 6e-9) == pytest.approx(1.6e-9, rel=1e-3)


def test_edge_time_of_a_clipped_pulse():
    # a 1.8 V/ns rise turned back at 1.5 V, as SAE ends the wordline: 0.15 to 1.35 V takes 0.667 ns
    waves = linear_wave([(0, 0), (4.5e-9, 0), (4.5e-9 + 1.5 / 1.8e9, 1.5), (7e-9, 0)])
    assert model.edge_time(waves, "v(x)", 1.8, False, 1e-9) == pytest.approx(1.2 / 1.8e9, rel=1e-3)
    # the same pulse turned back under VDD/2 has no edge
    waves = linear_wave([(0, 0), (4.5e-9, 0), (5e-9, 0.8), (7e-9, 0)])
    with pytest.raises(ModelBenchError, match="does not rise through 0.9 V"):
        model.edge_time(waves, "v(x)", 1.8, False, 1e-9)


def test_ramp_points_centre_the_edge():
    points = []
    model.ramp(points, 5e-9, 0.8e-9, 0, "{vsupply}")
    assert points == [(pytest.approx(4.5e-9), 0), (pytest.approx(5.5e-9), "{vsupply}")]


def test_missing_crossing_fails():
    waves = linear_wave([(0, 0), (20e-9, 0.5)])
    with pytest.raises(ModelBenchError, match="does not rise through 0.9 V"):
        model.crossing(waves, "v(x)", 0.9, False, 0)


# parameter file

def test_written_parameters_run_in_the_model(tmp_path):
    values = {"vdd_v": 1.62, "clk_to_wl_ns": 1.0, "wl_to_sae_ns": 0.2, "bitline_rate_mv_per_ns": 1000.0,
              "sense_base_ns": 0.5, "sense_tau_ns": 0.1, "out_base_ns": 0.1, "out_ns_per_ff": 0.01,
              "hold_release_ns": 7.0, "supply_per_v": -1.0}
    path = tmp_path / "written.params"
    model.write_parameters(path, values, "corner test")
    print("running the model on the access sequence")
    figures = model_sim.run_access(path, model.ACCESS_SEQUENCE, tmp_path / "icarus")
    expected = 1.0 + 0.2 + 0.5 + 0.1 * math.log(1000 / 200) + 0.1 + 0.01 * 10
    assert figures["tacc_ns"] == pytest.approx(expected, abs=1e-5)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        model.simulate("no_such_deck.sp", {}, tmp_path, "nothing")


def test_pace_source_paces_each_access():
    text = model.pace_source()
    for edge in model.PATH_READS.values():
        assert f" {edge * 1e9:g}n 0 {edge * 1e9 + 0.05:g}n 0" in text


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "zamsense.model"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr
