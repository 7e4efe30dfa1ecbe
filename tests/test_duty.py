"""Duty-factor measurement tests."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zamsense import aging, duty, search, workload

CASES = Path(__file__).parent / "cases" / "aging"
ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
VDD = 1.8


def pulse(high_from, high_to, rise=0.2, fall=0.2, low=0.0, high=VDD, period=10.0):
    """A trapezoid in ns: rising from high_from, falling from high_to; mid-level crossings at
    high_from + rise / 2 and high_to + fall / 2."""
    time = np.array([0.0, high_from, high_from + rise, high_to, high_to + fall, period])
    values = np.array([low, low, high, high, low, low])
    return time, values


# Stressed fraction on known waveforms

def test_nmos_gate_high_30_percent():
    print("nmos gate high 30%")
    time, gate = pulse(1.0, 4.0)
    fraction = duty.stress_fraction(time, gate, VDD / 2, 0.0, "nmos", VDD, 0.0, 10.0)
    assert fraction == pytest.approx(0.30, abs=0.01)


def test_unequal_edges_count_at_mid_level():
    print("slow rise, fast fall")
    time, gate = pulse(1.0, 4.0, rise=2.0, fall=0.0)
    # crossings at 2.0 and 4.0 ns
    fraction = duty.stress_fraction(time, gate, VDD / 2, 0.0, "nmos", VDD, 0.0, 10.0)
    assert fraction == pytest.approx(0.20, abs=0.01)


def test_pmos_gate_low_30_percent():
    print("pmos gate low 30%")
    time, gate = pulse(1.0, 4.0, low=VDD, high=0.0)
    assert duty.stress_fraction(time, gate, 0.0, VDD, "pmos", VDD, 0.0, 10.0) == pytest.approx(0.30, abs=0.01)
    # the same waveform seen as an NMOS gate
    assert duty.stress_fraction(time, gate, 0.0, 0.0, "nmos", VDD, 0.0, 10.0) == pytest.approx(0.70, abs=0.01)


def test_source_moves_the_stress():
    print("nmos with its source lifted")
    time, source = pulse(2.0, 6.0, rise=0.0, fall=0.0)
    # gate held high: V_GS is vdd while the source is low, 0 while it is high
    fraction = duty.stress_fraction(time, VDD, VDD, source, "nmos", VDD, 0.0, 10.0)
    assert fraction == pytest.approx(0.60, abs=0.01)


def test_drain_and_source_exchanged_read_the_same():
    print("drain and source exchanged")
    time, gate = pulse(1.0, 4.0)
    _, lifted = pulse(3.0, 8.0, rise=0.0, fall=0.0)
    forward = duty.stress_fraction(time, gate, lifted, 0.0, "nmos", VDD, 0.0, 10.0)
    backward = duty.stress_fraction(time, gate, 0.0, lifted, "nmos", VDD, 0.0, 10.0)
    assert forward == pytest.approx(backward) == pytest.approx(0.30, abs=0.01)


def test_window_is_clipped():
    print("window inside the waveform")
    time, gate = pulse(1.0, 4.0)
    # from 2.0 to 6.0 ns the gate is high until 4.1 ns
    fraction = duty.stress_fraction(time, gate, 0.0, 0.0, "nmos", VDD, 2.0, 6.0)
    assert fraction == pytest.approx(2.1 / 4.0, abs=0.01)
    with pytest.raises(ValueError, match="not inside"):
        duty.stress_fraction(time, gate, 0.0, 0.0, "nmos", VDD, 5.0, 12.0)
    with pytest.raises(ValueError, match="unknown device type"):
        duty.stress_fraction(time, gate, 0.0, 0.0, "nfet", VDD, 0.0, 10.0)


# Workload weighting

def test_weighting_in_both_orders():
    print("weighting unequal shares")
    fractions = {"read0": 0.9, "read1": 0.1, "idle": 0.5}
    assert duty.weighted_duty(fractions, {"read0": 0.98, "read1": 0.02, "idle": 0.0}) == pytest.approx(0.884)
    assert duty.weighted_duty(fractions, {"read0": 0.02, "read1": 0.98, "idle": 0.0}) == pytest.approx(0.116)
    assert duty.weighted_duty(fractions, {"idle": 0.1, "read1": 0.7, "read0": 0.2}) == pytest.approx(0.30)
    with pytest.raises(ValueError, match="idle"):
        duty.weighted_duty({"read0": 0.9, "read1": 0.1}, {"read0": 0.5, "read1": 0.3, "idle": 0.2})


def test_workload_files():
    print("reading workloads")
    flag = workload.read_workload()
    assert flag.period_ns == 20.0
    assert flag.shares == {"read0": 0.98, "read1": 0.02, "idle": 0.0}
    assert flag.dominant_read() == 0
    reversed_flag = workload.read_workload(CASES / "flag_reversed.workload")
    assert reversed_flag.shares == {"read0": 0.2, "read1": 0.7, "idle": 0.1}
    assert reversed_flag.dominant_read() == 1
    fractions = {"read0": 0.9, "read1": 0.1, "idle": 0.5}
    assert duty.weighted_duty(fractions, flag.shares) == pytest.approx(0.884)
    assert duty.weighted_duty(fractions, reversed_flag.shares) == pytest.approx(0.30)


@pytest.mark.parametrize("name, message", [
    ("garbled.workload", "garbled"),
    ("missing_share.workload", "share of idle is missing"),
    ("bad_sum.workload", "sum to 1.1"),
    ("negative_share.workload", "outside 0 to 1"),
    ("unknown_kind.workload", "unknown cycle kind write"),
    ("no_period.workload", "period_ns is missing"),
    ("zero_period.workload", "must be positive"),
    ("text_share.workload", "must be a number"),
    ("absent.workload", "is missing"),
])
def test_bad_workload_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(workload.WorkloadError, match=re.escape(message)):
        workload.read_workload(CASES / name)


def test_duty_file_round_trip(tmp_path):
    print("writing and reading a duty-factor file")
    duties = {"XMTAIL": ("nmos", 0.4651), "XMRON": ("pmos", 0.5352)}
    duty.write_duty(tmp_path / "zam_sa.duty", duties, "ss, 1.62 V, -20 C")
    assert aging.read_duty(tmp_path / "zam_sa.duty") == duties


# The amplifier on the read path

def enable_waves(width_ns, period_ns=20.0):
    """Waveforms of the cycle deck in which only SAE moves: high for width_ns from the measured edge."""
    subckt = aging.read_subckt(CELLS / "zam_sa.spice")
    start = duty.MEASURED_START * period_ns
    time = np.linspace(0.0, start + period_ns, 4001)
    enable = np.where((time >= start + 0.5) & (time < start + 0.5 + width_ns), VDD, 0.0)
    runs = {}
    for instance, _ in duty.CYCLES.values():
        waves = runs[instance] = {"time": time * 1e-9, "v(vdd)": np.full_like(time, VDD)}
        for net in subckt.nets():
            if name := duty._vector(instance, subckt, net):
                waves[f"v({name})"] = np.full_like(time, VDD if net == subckt.ports[5] else 0.0)
        waves[f"v({duty._vector(instance, subckt, subckt.ports[2])})"] = enable
    return runs, subckt


def test_longer_enable_stresses_the_tail_longer():
    """The tail's gate is SAE, so its stressed fraction is SAE's width over the period."""
    fractions = {}
    for width in (1.0, 2.0):
        print(f"SAE {width:g} ns wide")
        waves, subckt = enable_waves(width)
        tail = next(device for device in subckt.devices if device.kind == "nmos" and device.gate == subckt.ports[2])
        fractions[width] = duty.cycle_fractions(waves, subckt, 20e-9)[tail.name]["read0"]
    assert fractions[1.0] == pytest.approx(0.05, abs=0.002)
    assert fractions[2.0] == pytest.approx(0.10, abs=0.002)


def test_cycles_of_the_sense_amplifier(tmp_path, monkeypatch):
    """Devices found by what they connect to, so a renamed device needs no change here."""
    # A 50 ps step moves the read delays by a few percent and keeps the test short.
    monkeypatch.setattr(duty, "MAX_STEP", "50p")
    print("simulating the read path at ss, 1.62 V, -20 C")
    header = search.standalone_header(tmp_path, "ss", -20, 1.62)
    kit = Path(search.os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    print("extracting the strip and the replica column")
    done = subprocess.run(["signoff", "extract", "signoff/zamsense.toml", "zam_strip4", "zam_replica_column"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = search.join_netlists([*(CELLS / f"{cell}.spice" for cell in duty.CELLS), *duty.STRIP_EXTRACTIONS, kit],
                                   tmp_path / "cells.spice")
    flag = workload.read_workload()
    duties, fractions, delays, timing = duty.measure(header, netlist, tmp_path, flag)
    subckt = aging.read_subckt(netlist)
    ports = {port.upper(): port for port in subckt.ports}

    def devices(kind, gate):
        found = [device.name for device in subckt.devices if device.kind == kind and device.gate == ports[gate]]
        assert found, f"no {kind} with its gate on {gate}"
        return found

    # the macro's SAE: soon after the wordline, and for a few ns of the 20 ns cycle
    for data, (delay, width) in timing.items():
        print(f"read {data}: SAE {delay * 1e12:.1f} ps after the wordline, {width * 1e9:.3f} ns wide")
        assert 20e-12 < delay < 400e-12 and 0.3e-9 < width < 4e-9
    enabled = {"read0": timing[0][1] / 20e-9, "read1": timing[1][1] / 20e-9}
    for name in devices("nmos", "SAE"):
        assert fractions[name]["read0"] == pytest.approx(enabled["read0"], abs=0.01)
        assert fractions[name]["idle"] == pytest.approx(0.0, abs=0.01)
    for name in devices("pmos", "SAE"):
        assert fractions[name]["read1"] == pytest.approx(1 - enabled["read1"], abs=0.01)
        assert fractions[name]["idle"] == pytest.approx(1.0, abs=0.01)
    # the input on the bitline that stays high is stressed while the tail conducts
    # The stress outlasts sense enable by the tail node's recovery, under 1 ns.
    for name in devices("nmos", "BL"):
        assert fractions[name]["read0"] < 0.02 and enabled["read1"] - 0.01 < fractions[name]["read1"] < enabled["read1"] + 0.05
        assert duties[name][1] < 0.02
    for name in devices("nmos", "BLB"):
        assert fractions[name]["read1"] < 0.02
        assert duties[name][1] == pytest.approx(0.98 * fractions[name]["read0"], abs=0.01)
    assert set(duties) == {device.name for device in subckt.devices}
    for data in (0, 1):
        print(f"read {data}: {delays[data] * 1e12:.1f} ps")
        assert 10e-12 < delays[data] < 500e-12
