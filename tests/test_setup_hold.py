"""Setup and hold bench tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from zamsense import search, setup_hold

CASES = Path(__file__).parent / "cases" / "timing"
VDD = 1.8


# Bisection on known boundaries

def boundary_judge(boundaries, calls):
    """A judge that passes a point on the passing side of its key's boundary, with the point as its figure."""
    def judge(number, points):
        calls.append(number)
        return {key: ((point >= boundaries[key]) == (good > bad), point) for key, point in points.items()
                for good, bad in [RANGES[key]]}
    return judge


RANGES = {"setup": (2e-9, -0.5e-9), "hold": (1.5e-9, -1e-9), "rising": (0.0, 6e-9)}


def test_bisection_brackets_known_boundaries():
    print("bisecting three ranges at once, one with its passing end low")
    boundaries = {"setup": 123e-12, "hold": -48e-12, "rising": 2.2e-9}
    calls = []
    found, errors = setup_hold.bisect(boundary_judge(boundaries, calls), RANGES, steps=8)
    assert not errors
    assert calls == list(range(1, 9))
    for key, (good, bad, figure) in found.items():
        width = abs(RANGES[key][0] - RANGES[key][1]) / 2 ** 8
        print(f"{key}: passes {good * 1e12:.2f} ps, fails {bad * 1e12:.2f} ps, boundary {boundaries[key] * 1e12:.2f} ps")
        assert abs(good - bad) == pytest.approx(width)
        assert min(good, bad) <= boundaries[key] <= max(good, bad)
        assert figure == good


def test_bisection_takes_a_fixed_number_of_steps():
    print("bisecting with 3 and 11 steps")
    for steps in (3, 11):
        calls = []
        setup_hold.bisect(boundary_judge({"setup": 0.3e-9}, calls), {"setup": RANGES["setup"]}, steps=steps)
        assert calls == list(range(1, steps + 1))
    with pytest.raises(ValueError, match="one step"):
        setup_hold.bisect(boundary_judge({}, []), {}, steps=0)


def test_boundary_outside_the_range_has_no_result():
    print("bisecting boundaries beyond either end")
    boundaries = {"setup": 5e-9, "hold": -3e-9}
    found, errors = setup_hold.bisect(boundary_judge(boundaries, []), {key: RANGES[key] for key in boundaries}, steps=6)
    assert not found
    assert "every step failed" in errors["setup"]
    assert "every step passed" in errors["hold"]


def test_judge_without_a_result_fails():
    print("a judge that drops a key")
    with pytest.raises(search.SimulationError, match="no result"):
        setup_hold.bisect(lambda number, points: {}, {"setup": RANGES["setup"]}, steps=2)


# Pass and fail rule

def pulse_wave(edge, delay, width, stop=10e-9, active_low=False, rise=50e-12):
    """A net idle until edge + delay, active for width, idle again (seconds), crossing vdd/2 at those times."""
    points = [(0.0, 0.0), (edge + delay - rise / 2, 0.0), (edge + delay + rise / 2, VDD),
              (edge + delay + width - rise / 2, VDD), (edge + delay + width + rise / 2, 0.0), (stop, 0.0)]
    time, wave = map(np.array, zip(*points))
    return time, (VDD - wave if active_low else wave)


@pytest.mark.parametrize("active_low", [False, True])
def test_pulse_is_timed_from_the_edge(active_low):
    print(f"a pulse 312 ps after an edge at 2 ns, 1.5 ns wide, active {'low' if active_low else 'high'}")
    time, wave = pulse_wave(2e-9, 312e-12, 1.5e-9, active_low=active_low)
    delay, width = setup_hold.pulse(time, wave, VDD, 2e-9, 9e-9, active_low)
    assert delay == pytest.approx(312e-12, abs=1e-15)
    assert width == pytest.approx(1.5e-9, abs=1e-15)


def test_pulse_width_stops_at_the_window():
    print("a pulse still active at the end of the window")
    time, wave = pulse_wave(2e-9, 0.3e-9, 8e-9, stop=12e-9)
    assert setup_hold.pulse(time, wave, VDD, 2e-9, 5e-9)[1] == pytest.approx(2.7e-9, abs=1e-15)


def test_missing_pulse_and_active_start():
    print("a net that never moves, and one already active at the edge")
    time = np.array([0.0, 10e-9])
    assert setup_hold.pulse(time, np.zeros(2), VDD, 2e-9, 9e-9) is None
    with pytest.raises(search.SimulationError, match="already active"):
        setup_hold.pulse(time, np.full(2, VDD), VDD, 2e-9, 9e-9)
    with pytest.raises(search.SimulationError, match="not inside"):
        setup_hold.pulse(time, np.zeros(2), VDD, 2e-9, 11e-9)


def test_quiet_peak_and_held_level():
    print("a 0.25 V glitch on an idle net, and a latch output that moves inside and outside the enable")
    time = np.array([0.0, 2.4e-9, 2.5e-9, 2.6e-9, 10e-9])
    assert setup_hold.quiet_peak(time, np.array([0.0, 0.0, 0.25, 0.0, 0.0]), VDD, 2e-9, 9e-9) == pytest.approx(0.25)
    assert setup_hold.quiet_peak(time, np.full(5, VDD), VDD, 2e-9, 9e-9, active_low=True) == pytest.approx(0.0)
    late = np.array([0.0, 0.0, VDD, VDD, VDD])
    assert setup_hold.held(time, late, VDD, 1, 2.7e-9, 4e-9)
    assert not setup_hold.held(time, late, VDD, 1, 2.3e-9, 4e-9)
    assert not setup_hold.held(time, late, VDD, 0, 2.7e-9, 4e-9)


def test_ten_percent_rule():
    print("delays just under and over 10% above the settled delay, in both orders")
    assert setup_hold.within([109e-12, 300e-12], [100e-12, 300e-12])
    assert not setup_hold.within([111e-12, 300e-12], [100e-12, 300e-12])
    assert not setup_hold.within([300e-12, 111e-12], [300e-12, 100e-12])
    assert not setup_hold.within([None, 100e-12], [100e-12, 100e-12])
    assert setup_hold.within([199e-12], [100e-12], slowdown=2)
    with pytest.raises(ValueError, match="references"):
        setup_hold.within([100e-12], [100e-12, 100e-12])


def test_rules_of_each_group():
    print("a late, a short and a missing pulse, a loud quiet net and a lost data bit")
    address = setup_hold.Test("a", 1, "setup", 0.1e-9)
    reference = [(400e-12, 4e-9), 0.005]
    assert setup_hold.passes(address, [(430e-12, 3.9e-9), 0.02], reference)
    assert not setup_hold.passes(address, [(450e-12, 4e-9), 0.0], reference)
    assert not setup_hold.passes(address, [(400e-12, 3e-9), 0.0], reference)
    assert not setup_hold.passes(address, [None, 0.0], reference)
    assert not setup_hold.passes(address, [(400e-12, 4e-9), 0.2], reference)
    data = setup_hold.Test("d", 0, "hold", 0.1e-9)
    assert setup_hold.passes(data, [True] * 16, [True] * 16)
    assert not setup_hold.passes(data, [True] * 15 + [False], [True] * 16)
    assert setup_hold.rules_hold(data, [True] * 16) and not setup_hold.rules_hold(address, [(0.4e-9, 4e-9), 0.3])
    with pytest.raises(ValueError, match="rules"):
        setup_hold.passes(address, [(400e-12, 4e-9)], reference)


def read_waves(value, decision=0.9e-9, delay=1.2e-9, clamp=None, kept=True, edge=70e-9):
    """Waves of one read path copy reading value at edge, Q15 clamped low at edge + clamp."""
    time = np.linspace(0, 78e-9, 78001)
    clock = np.where((time >= edge) & (time < edge + 10e-9), VDD, 0.0)
    qb = np.where(time < edge + decision, value * VDD, (1 - value) * VDD)
    # Q ramps over 200 ps about its crossing
    share = np.clip((time - edge - delay) / 200e-12 + 0.5, 0.0, 1.0)
    q = (share if value else 1 - share) * VDD
    if clamp is not None:
        q = np.where(time >= edge + clamp, 0.0, q)
    bit = value if kept else 1 - value
    return {"time": time, "v(p0_clk)": clock, "v(p0_pd)": np.zeros_like(time), "v(p0_q15)": q, "v(x0.qb15)": qb,
            f"v(x0.{setup_hold.FARTHEST}_q)": np.full_like(time, bit * VDD),
            f"v(x0.{setup_hold.FARTHEST}_qb)": np.full_like(time, (1 - bit) * VDD)}


@pytest.mark.parametrize("value", [0, 1])
def test_read_with_pd_late_passes(value):
    print(f"a read of {value} whose Q settles before PD clamps it")
    reference = setup_hold.read_result(read_waves(value), 0, value, VDD)[1:] + (None,)
    result = setup_hold.read_result(read_waves(value, clamp=2e-9), 0, value, VDD)[1:] + (None,)
    assert reference[:2] == pytest.approx((0.9e-9, 1.2e-9), abs=2e-12)
    assert setup_hold.read_passes(result, reference)


def test_read_with_pd_early_fails():
    print("a read of 1 clamped before Q settles, and a read that flips the cell")
    reference = setup_hold.read_result(read_waves(1), 0, 1, VDD)[1:] + (None,)
    clamped = setup_hold.read_result(read_waves(1, clamp=1.2e-9 + 20e-12), 0, 1, VDD)[1:] + (None,)
    assert not clamped[2]
    assert not setup_hold.read_passes(clamped, reference)
    flipped = setup_hold.read_result(read_waves(0, kept=False), 0, 0, VDD)[1:] + (None,)
    assert not setup_hold.read_passes(flipped, reference)
    slow = setup_hold.read_result(read_waves(1, decision=1.0e-9), 0, 1, VDD)[1:] + (None,)
    assert not setup_hold.read_passes(slow, reference)


# Decks and inputs

def test_source_levels():
    print("PWL points of a clock and a constant")
    assert setup_hold.pwl(0, [(30e-9, 1), (35e-9, 0)]) == "pwl(0n 0 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0)"
    assert setup_hold.pwl(1, [(30e-9, 1)]) == "dc {vdd}"
    with pytest.raises(ValueError, match="too soon"):
        setup_hold.pwl(0, [(30e-9, 1), (30.05e-9, 0)])
    with pytest.raises(ValueError, match="logic level"):
        setup_hold.pwl(2, [])


def test_decks_fill_every_field(tmp_path):
    print("filling both deck templates")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    tests = [setup_hold.Test(group, 1, "setup", 0.2e-9) for group in setup_hold.PINS]
    cards = [setup_hold.input_copy(number, test) for number, test in enumerate(tests)]
    for template, extra in ((setup_hold.INPUT_DECK, ""), (setup_hold.PD_DECK, setup_hold.pd_initial(0, 1))):
        deck = search.fill_template(template, {
            "HEADER": header, "NETLIST": netlist, "INCLUDES": "", "COPIES": "\n".join(cards), "INITIAL": extra,
            "STOP": "44n", "MAXSTEP": "0.5n", "WAVES": "step1.txt", "VECTORS": "v(p0_clk)",
            "PACING": setup_hold.pacing(setup_hold.INPUT_PACING)})
        assert "@" not in deck
    assert all(card.count("zam_timing_control") == 1 for card in cards)
    # CE alone for CE's copy; CE high for WE and A; CE and WE high for D
    assert "V0_ce p0_ce_source 0 pwl(" in cards[0] and "V0_we p0_we_source 0 dc 0" in cards[0]
    assert "V1_ce p1_ce_source 0 dc {vdd}" in cards[1] and "V1_we p1_we_source 0 pwl(" in cards[1]
    assert "V2_ce p2_ce_source 0 dc {vdd}" in cards[2] and "V2_we p2_we_source 0 dc 0" in cards[2]
    assert "V3_we p3_we_source 0 dc {vdd}" in cards[3] and "V3_d15 p3_d15_source 0 pwl(" in cards[3]
    assert "v(x3.wden)" in setup_hold.input_vectors(3, tests[3])


@pytest.fixture
def inputs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist, tmp_path / "run"


def stub_ngspice(monkeypatch, case):
    """ngspice replaced by a copy of a case file as the run's waves."""
    def run(deck, folder, stem):
        folder.mkdir(parents=True, exist_ok=True)
        if case is not None:
            shutil.copy(CASES / case, folder / f"{stem}.txt")
        return ""
    monkeypatch.setattr(search, "run_ngspice", run)


@pytest.mark.parametrize("case, message", [("garbled.txt", "garbled"), ("missing_vector.txt", "lacks"),
                                           (None, "is missing")])
def test_garbled_or_missing_waves_fail(case, message, inputs, monkeypatch):
    print(f"reading the waves of {case or 'a run that wrote none'}")
    stub_ngspice(monkeypatch, case)
    tests = [setup_hold.Test("ce", 1, "reference")]
    with pytest.raises(search.SimulationError, match=message):
        setup_hold.simulate_inputs(*inputs, "reference", tests, VDD)


def test_missing_files_fail(inputs, monkeypatch, tmp_path):
    print("running without a header, a netlist or a deck")
    header, netlist, folder = inputs
    stub_ngspice(monkeypatch, None)
    tests = [setup_hold.Test("ce", 1, "reference")]
    with pytest.raises(search.SimulationError, match="header .* is missing"):
        setup_hold.simulate_inputs(tmp_path / "absent.spice", netlist, folder, "reference", tests, VDD)
    with pytest.raises(search.SimulationError, match="netlist .* is missing"):
        setup_hold.simulate_inputs(header, tmp_path / "absent.spice", folder, "reference", tests, VDD)
    monkeypatch.setattr(setup_hold, "INPUT_DECK", tmp_path / "absent.sp")
    with pytest.raises(search.SimulationError, match="deck template .* is missing"):
        setup_hold.simulate_inputs(header, netlist, folder, "reference", tests, VDD)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    print("running the bench with no signoff environment")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert setup_hold.main() == 1
    assert "not run by signoff" in capsys.readouterr().err
