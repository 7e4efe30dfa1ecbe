"""Tests of the bit checker, the access time and the wake time."""

import contextlib
import importlib
import io
import os
import subprocess
import sys
from unittest import mock
from pathlib import Path

import numpy as np
import pytest

from zamsense.bits import CircuitFault, read_reads
from zamsense.waves import WaveError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
RAMP = 200e-12
CLOCK_RAMP = 100e-12
HEADER = "read edge_ns address expected strobe_ns\n"


def ramps(changes, start=0.0, stop=None):
    """PWL points of a signal that starts at a level and ramps to each (time, level) in turn."""
    points, level = [(0.0, start)], start
    for time, new_level in changes:
        points += [(time, level), (time + RAMP, new_level)]
        level = new_level
    return points


def write_wrdata(path, signals):
    """Write named PWL signals in ngspice's paired wrdata layout, on one shared time grid."""
    grid = sorted({time for points in signals.values() for time, _ in points})
    columns, names = [], []
    for name, points in signals.items():
        times, levels = zip(*points)
        columns += [np.array(grid), np.interp(grid, times, levels)]
        names += ["time", name]
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_reads(path, rows):
    path.write_text(HEADER + "".join(f"{number} {edge} {address} {word} {edge + 15}\n"
                                     for number, (edge, address, word) in enumerate(rows, 1)))
    return read_reads(path)


def outputs(reads, delay, stop, glitch=None):
    """Q signals that take each read's word at edge + delay(read, bit) and start at 0000."""
    signals = {}
    for bit in range(16):
        changes, level = [], 0
        for read in reads:
            if read.bit(bit) != level:
                level = read.bit(bit)
                changes.append((read.edge + delay(read, bit), level * VDD))
        points = ramps(changes)
        if glitch and glitch[0] == bit:
            points = sorted(points + glitch[1])
        signals[f"v(q{bit})"] = points + [(stop, points[-1][1])]
    return signals


def clock(edges, stop):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + CLOCK_RAMP, VDD), (edge + 10e-9, VDD), (edge + 10e-9 + CLOCK_RAMP, 0.0)]
    return points + [(stop, 0.0)]


def run(module, folder, *arguments, vdd=VDD):
    """Run a checker's main as the post script would, in this process for speed."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    stdout, stderr, code = io.StringIO(), io.StringIO(), 0
    with mock.patch.dict(os.environ, environment, clear=True), mock.patch.object(sys, "argv", [module, *map(str, arguments)]):
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                importlib.import_module(module).main()
            except SystemExit as done:
                code = done.code if isinstance(done.code, int) else 1
                print(done.code, file=stderr)
    return subprocess.CompletedProcess(module, code, stdout.getvalue(), stderr.getvalue())


def figure(done, name):
    lines = [line for line in done.stdout.split("\n") if line.startswith(f"{name} = ")]
    assert len(lines) == 1, done.stdout + done.stderr
    return float(lines[0].split("=")[1])


def no_figure(done, name):
    assert done.returncode == 0, done.stderr
    assert f"{name} =" not in done.stdout
    assert "withheld" in done.stdout or "no " in done.stdout


# reads file

def test_reads_file():
    reads = read_reads(CASES / "reads" / "two.reads")
    assert [(read.number, read.address, read.expected) for read in reads] == [(1, 3, 0xA5A5), (2, 4, 0x5A5A)]
    assert reads[1].edge == pytest.approx(40e-9) and reads[1].strobe == pytest.approx(55e-9)
    assert [reads[0].bit(index) for index in range(4)] == [1, 0, 1, 0]


@pytest.mark.parametrize("case, message", [
    ("bad_hex.reads", "bad_hex.reads:3: not a read line"),
    ("short_line.reads", "short_line.reads:3: not a read line"),
    ("wrong_header.reads", "the header is not"),
    ("empty.reads", "no reads"),
    ("strobe_first.reads", "strobe must follow"),
    ("absent.reads", "no such reads file"),
])
def test_bad_reads_files_fail(case, message):
    with pytest.raises(WaveError, match=message):
        read_reads(CASES / "reads" / case)


# bit checker

@pytest.fixture
def readback(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "AAAA"), (40, 1, "5555"), (60, 2, "F00F")])
    write_wrdata(tmp_path / "q.txt", outputs(reads, lambda read, bit: 2e-9, 80e-9))
    return tmp_path, reads


def test_all_bits_correct(readback):
    folder, _ = readback
    done = run("zamsense.bits", folder, folder / "bench.reads")
    assert figure(done, "bits_correct") == 48


def test_wrong_bits_counted(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "AAAA"), (40, 1, "5555")])
    # Q5 reaches its level only after the second strobe, and Q0 never rises.
    late = {(2, 5): 16e-9}
    signals = outputs(reads, lambda read, bit: late.get((read.number, bit), 2e-9), 80e-9)
    signals["v(q0)"] = [(0.0, 0.0), (80e-9, 0.0)]
    write_wrdata(tmp_path / "q.txt", signals)
    done = run("zamsense.bits", tmp_path, tmp_path / "bench.reads")
    assert figure(done, "bits_correct") == 30
    assert "read 2 of word 1 gave 5574, expected 5555" in done.stdout


def test_threshold_is_half_the_supply(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "FFFF")])
    signals = {f"v(q{bit})": [(0.0, 0.0), (22e-9, 0.0), (22.2e-9, 1.0), (40e-9, 1.0)] for bit in range(16)}
    write_wrdata(tmp_path / "q.txt", signals)
    assert figure(run("zamsense.bits", tmp_path, tmp_path / "bench.reads", vdd=1.8), "bits_correct") == 16
    assert figure(run("zamsense.bits", tmp_path, tmp_path / "bench.reads", vdd=2.2), "bits_correct") == 0


def test_gate_passes_figure(readback):
    folder, _ = readback
    (folder / "figures.txt").write_text("ipd_ua_raw = 1.2500000000e+00\nvddp_highest_raw = 3.1e-02\n")
    done = run("zamsense.bits", folder, folder / "bench.reads", "--gate", "ipd_ua")
    assert figure(done, "ipd_ua") == pytest.approx(1.25)
    assert "bits_correct" not in done.stdout


def test_gate_withholds_figure(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "AAAA"), (40, 1, "5555")])
    signals = outputs(reads, lambda read, bit: 2e-9, 80e-9)
    signals["v(q3)"] = [(0.0, 0.0), (80e-9, 0.0)]
    write_wrdata(tmp_path / "q.txt", signals)
    (tmp_path / "figures.txt").write_text("ipd_ua_raw = 1.25\n")
    done = run("zamsense.bits", tmp_path, tmp_path / "bench.reads", "--gate", "ipd_ua")
    no_figure(done, "ipd_ua")
    assert "1 of 32 bits" in done.stdout


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("ipd_ua_raw = lots\n", "not a number"),
    ("other_raw = 1.0\n", "found none"),
    ("ipd_ua_raw = 1.0\nipd_ua_raw = 2.0\n", "must appear once"),
])
def test_gate_needs_its_figure(readback, text, message):
    folder, _ = readback
    if text is not None:
        (folder / "figures.txt").write_text(text)
    done = run("zamsense.bits", folder, folder / "bench.reads", "--gate", "ipd_ua")
    assert done.returncode != 0 and message in done.stderr
    assert "ipd_ua =" not in done.stdout


def test_missing_supply_fails(readback):
    folder, _ = readback
    done = run("zamsense.bits", folder, folder / "bench.reads", vdd=None)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr
    assert "bits_correct" not in done.stdout


def test_missing_column_fails(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "AAAA")])
    signals = outputs(reads, lambda read, bit: 2e-9, 40e-9)
    del signals["v(q7)"]
    write_wrdata(tmp_path / "q.txt", signals)
    done = run("zamsense.bits", tmp_path, tmp_path / "bench.reads")
    assert done.returncode != 0 and "no vector v(q7)" in done.stderr


def test_garbled_line_fails(readback):
    folder, _ = readback
    lines = (folder / "q.txt").read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    (folder / "q.txt").write_text("\n".join(lines))
    done = run("zamsense.bits", folder, folder / "bench.reads")
    assert done.returncode != 0 and "q.txt:6" in done.stderr


def test_read_after_data_end_fails(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "AAAA"), (40, 1, "5555")])
    write_wrdata(tmp_path / "q.txt", outputs(reads, lambda read, bit: 2e-9, 50e-9))
    done = run("zamsense.bits", tmp_path, tmp_path / "bench.reads")
    assert done.returncode != 0 and "outside the data" in done.stderr
    assert "bits_correct" not in done.stdout


def test_checker_runs_as_module(readback):
    folder, _ = readback
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "-m", "zamsense.bits", folder / "bench.reads"], cwd=Path(__file__).parent.parent,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "bits_correct = 48" in done.stdout


def test_missing_data_file_fails(tmp_path):
    write_reads(tmp_path / "bench.reads", [(20, 0, "AAAA")])
    done = run("zamsense.bits", tmp_path, tmp_path / "bench.reads")
    assert done.returncode != 0 and "no such file" in done.stderr


# access time

ACCESS_READS = [(20, 15, "5555"), (40, 14, "AAAA"), (60, 15, "5555")]


def sense_signals(reads, stop, splits=None, disturb=None):
    """SAE, the farthest column, the rows read, the replica wordline and the replica detector of each read, with
    mid-level crossings after the edge at: wordline 0.7 ns, replica wordline 0.75 ns, detector 0.8 ns (replica
    bitline at 0.6 V), SAE 1.0 ns, wordline fall 1.6 ns. The split at SAE is splits[read number], 0.3 V by default."""
    splits = splits or {}
    wordlines = {0: [], 7: [], 8: [], 12: [], 13: [], 14: [], 15: []}
    enable, bitline, replica, detector, replica_wordline = [], [], [], [], []
    for read in reads:
        edge = read.edge
        wordlines[read.address] += [(edge + 0.6e-9, VDD), (edge + 1.5e-9, 0.0)]
        # a glitch on another row's wordline: disturb[read number] = (row, peak)
        if read.number in (disturb or {}):
            row, peak = disturb[read.number]
            wordlines[row] += [(edge + 0.5e-9, peak), (edge + 1.0e-9, 0.0)]
        replica_wordline += [(edge + 0.65e-9, VDD), (edge + 1.5e-9, 0.0)]
        bitline += [(edge + 0.6e-9, VDD - splits.get(read.number, 0.3)), (edge + 3e-9, VDD)]
        replica += [(edge + 0.5e-9, 0.6), (edge + 3e-9, VDD)]
        detector += [(edge + 0.7e-9, VDD), (edge + 3.2e-9, 0.0)]
        enable += [(edge + 0.9e-9, VDD), (edge + 3.5e-9, 0.0)]
    signals = {"v(xdut.sae)": ramps(enable), "v(xdut.xcore.bl15)": ramps(bitline, VDD),
               "v(xdut.xcore.blb15)": [(0.0, VDD), (stop, VDD)],
               **{f"v(xdut.wl{row})": ramps(points) if points else [(0.0, 0.0)] for row, points in wordlines.items()},
               "v(xdut.xcore.rwl)": ramps(replica_wordline), "v(xdut.xcore.rbl)": ramps(replica, VDD),
               "v(xdut.xcore.xreplica_det)": ramps(detector)}
    return {name: points + [(stop, points[-1][1])] for name, points in signals.items()}


def access_folder(folder, delay, glitch=None, splits=None, chosen=ACCESS_READS, disturb=None):
    reads = write_reads(folder / "bench.reads", chosen)
    signals = outputs(reads, delay, 80e-9, glitch)
    signals["v(clk)"] = clock([20e-9, 40e-9, 60e-9], 80e-9)
    write_wrdata(folder / "q.txt", signals)
    write_wrdata(folder / "sense.txt", sense_signals(reads, 80e-9, splits, disturb))
    return folder


@pytest.mark.parametrize("slow, expected", [
    ((2, 0), 1.75),
    ((3, 15), 1.75),
    ((1, 4), 1.25),
])
def test_access_takes_worst_bit(tmp_path, slow, expected):
    # Bits switch 1.2 ns after the edge, one slow bit 1.7 ns; the clock and Q cross
    # vdd/2 50 ps and 100 ps into their ramps. Read 1 does not invert every bit, so
    # its slow bit is not timed.
    folder = access_folder(tmp_path, lambda read, bit: 1.7e-9 if (read.number, bit) == slow else 1.2e-9)
    done = run("zamsense.access", folder, folder / "bench.reads")
    assert figure(done, "tacc_ns") == pytest.approx(expected, abs=1e-3)


def test_access_takes_last_crossing(tmp_path):
    # Q6 of read 3 rises at 1.2 ns, dips back under vdd/2 and rises again at 2.4 ns.
    bounce = [(61.8e-9, VDD), (62.0e-9, 0.0), (62.4e-9, 0.0), (62.6e-9, VDD)]
    folder = access_folder(tmp_path, lambda read, bit: 1.2e-9, glitch=(6, bounce))
    done = run("zamsense.access", folder, folder / "bench.reads")
    assert figure(done, "tacc_ns") == pytest.approx(2.45, abs=1e-3)


def test_access_withheld_when_bit_never_moves(tmp_path):
    folder = access_folder(tmp_path, lambda read, bit: 30e-9 if (read.number, bit) == (3, 2) else 1.2e-9)
    done = run("zamsense.access", folder, folder / "bench.reads")
    no_figure(done, "tacc_ns")
    assert "read back wrong" in done.stdout


def test_access_fault_names_silent_bit(tmp_path):
    from zamsense.access import access_times
    from zamsense.waves import Wave

    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "0000"), (40, 1, "FFFF")])
    waves = [Wave(f"v(q{bit})", np.array([0, 40e-9, 80e-9]), np.array([0.0, 0.0, 0.0])) for bit in range(16)]
    for bit in range(1, 16):
        waves[bit] = Wave(waves[bit].name, np.array([0, 41e-9, 41.2e-9, 80e-9]), np.array([0, 0, VDD, VDD]))
    # Q0 is the only wrong bit, so the read check reports it before any timing.
    clock_wave = Wave("v(clk)", np.array([0, 40e-9, 40.1e-9, 80e-9]), np.array([0, 0, VDD, VDD]))
    with pytest.raises(CircuitFault, match="1 bits read back wrong"):
        access_times(waves, clock_wave, reads, VDD)


def test_access_sense_timing(tmp_path):
    # Bits switch 1.2 ns after the edge and cross vdd/2 at 1.3 ns; the clock crosses at 50 ps.
    folder = access_folder(tmp_path, lambda read, bit: 1.2e-9, splits={2: 0.12})
    done = run("zamsense.access", folder, folder / "bench.reads")
    assert figure(done, "clk_to_wl_ns") == pytest.approx(0.65, abs=1e-3)
    assert figure(done, "wl_to_sae_ns") == pytest.approx(0.30, abs=1e-3)
    assert figure(done, "sae_to_q_ns") == pytest.approx(0.30, abs=1e-3)
    assert figure(done, "wl_after_sae_ns") == pytest.approx(0.60, abs=1e-3)
    assert figure(done, "rbl_trip_v") == pytest.approx(0.6, abs=1e-3)
    # the smallest split of the three reads, in either order
    assert figure(done, "split_mv") == pytest.approx(120.0, abs=0.1)
    assert figure(done, "wl15_to_rwl_ns") == pytest.approx(0.05, abs=1e-3)
    assert figure(done, "wl15_to_sae_ns") == pytest.approx(0.30, abs=1e-3)
    # the replica bitline at SAE, still at its low level
    assert figure(done, "rbl_at_sae_v") == pytest.approx(0.6, abs=1e-3)
    assert figure(done, "other_wl_peak_mv") == pytest.approx(0.0, abs=0.1)


def test_access_other_wordline_peak(tmp_path):
    # row 0 rises to 0.2 V while row 14 is read, row 7 to 0.1 V while row 15 is read
    folder = access_folder(tmp_path, lambda read, bit: 1.2e-9, disturb={2: (0, 0.2), 3: (7, 0.1)})
    done = run("zamsense.access", folder, folder / "bench.reads")
    assert figure(done, "other_wl_peak_mv") == pytest.approx(200.0, abs=0.1)


def test_access_split_of_each_kind(tmp_path):
    # read 2 is of a solid word, reads 1 and 3 of alternating ones
    reads = [(20, 15, "5555"), (40, 13, "0000"), (60, 12, "FFFF")]
    folder = access_folder(tmp_path, lambda read, bit: 1.2e-9, splits={2: 0.10, 3: 0.2}, chosen=reads)
    done = run("zamsense.access", folder, folder / "bench.reads")
    assert figure(done, "split_solid_mv") == pytest.approx(100.0, abs=0.1)
    assert figure(done, "split_alternating_mv") == pytest.approx(300.0, abs=0.1)
    assert figure(done, "split_mv") == pytest.approx(100.0, abs=0.1)


def test_access_split_takes_smallest_in_either_order(tmp_path):
    folder = access_folder(tmp_path, lambda read, bit: 1.2e-9, splits={1: 0.25, 3: 0.15})
    done = run("zamsense.access", folder, folder / "bench.reads")
    assert figure(done, "split_mv") == pytest.approx(150.0, abs=0.1)


def test_access_needs_sense_waves(tmp_path):
    folder = access_folder(tmp_path, lambda read, bit: 1.2e-9)
    (folder / "sense.txt").unlink()
    done = run("zamsense.access", folder, folder / "bench.reads")
    assert done.returncode != 0 and "sense.txt" in done.stderr


def test_access_needs_clock(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", ACCESS_READS)
    write_wrdata(tmp_path / "q.txt", outputs(reads, lambda read, bit: 1.2e-9, 80e-9))
    done = run("zamsense.access", tmp_path, tmp_path / "bench.reads")
    assert done.returncode != 0 and "no vector v(clk)" in done.stderr


def test_access_needs_toggling_read(tmp_path):
    reads = write_reads(tmp_path / "bench.reads", [(20, 0, "5555"), (40, 1, "5555")])
    signals = outputs(reads, lambda read, bit: 1.2e-9, 80e-9)
    signals["v(clk)"] = clock([20e-9, 40e-9], 80e-9)
    write_wrdata(tmp_path / "q.txt", signals)
    done = run("zamsense.access", tmp_path, tmp_path / "bench.reads")
    assert done.returncode != 0 and "no read inverts every bit" in done.stderr


# wake time

WAKE_READS = [(140, 0, "AAAA"), (160, 1, "5555"), (180, 2, "AAAA")]


# PD falls through vdd/2 at 100.35 ns: VDDP ramps from it to VDD in 6 ns, HOLD falls
# 7 ns after it, and the bitlines follow VDDP 2 ns later.
def settle_signals(vddp_done=106.35e-9, hold_fall=107.35e-9, bitline_done=108.35e-9):
    return {
        "v(xdut.vddp)": [(0.0, 0.0), (100.35e-9, 0.0), (vddp_done, VDD), (200e-9, VDD)],
        "v(xdut.hold)": [(0.0, VDD), (hold_fall - 0.1e-9, VDD), (hold_fall + 0.1e-9, 0.0), (200e-9, 0.0)],
        "v(xdut.xcore.bl15)": [(0.0, 0.0), (102.35e-9, 0.0), (bitline_done, VDD), (200e-9, VDD)],
        "v(xdut.xcore.blb15)": [(0.0, 0.0), (102.35e-9, 0.0), (bitline_done - 1e-9, VDD), (200e-9, VDD)],
    }


def wake_folder(folder, delay=lambda read, bit: 1.5e-9, peaks=None, wordlines=19, preset=None, settle=None):
    reads = write_reads(folder / "bench.reads", WAKE_READS)
    write_wrdata(folder / "settle.txt", settle or settle_signals())
    signals = outputs(reads, delay, 200e-9)
    signals["v(pd)"] = [(0.0, VDD), (100.3e-9, VDD), (100.4e-9, 0.0), (200e-9, 0.0)]
    write_wrdata(folder / "q.txt", signals)
    lines = {}
    for row in range(wordlines):
        peak = (peaks or {}).get(row, 0.05)
        lines[f"v(xdut.wl{row})"] = [(0.0, 0.0), (110e-9, 0.0), (111e-9, peak), (112e-9, 0.0), (200e-9, 0.0)]
    # Row 0 rises for its own read after the first access edge, which is allowed.
    lines["v(xdut.wl0)"] = [(0.0, 0.0), (140.5e-9, 0.0), (141e-9, VDD), (142e-9, 0.0), (200e-9, 0.0)]
    lines.update(preset or {})
    write_wrdata(folder / "wordlines.txt", lines)
    return folder


def test_wake_time(tmp_path):
    # PD crosses vdd/2 at 100.35 ns; Q bits of read 1 cross at 140 + 1.5 + 0.1 ns.
    folder = wake_folder(tmp_path)
    done = run("zamsense.wake", folder, folder / "bench.reads")
    assert figure(done, "twake_ns") == pytest.approx(41.25, abs=1e-3)


# BL15 enters the 2% band 98% of the way up its 6 ns ramp from 102.35 ns
@pytest.mark.parametrize("settle, expected", [
    ({}, 2 + 0.98 * 6),
    ({"hold_fall": 112.35e-9}, 12.0),
    ({"vddp_done": 120.35e-9}, 0.98 * 20),
    ({"bitline_done": 103.35e-9, "hold_fall": 101.35e-9}, 0.98 * 6),
])
def test_wake_settling_takes_the_latest(tmp_path, settle, expected):
    folder = wake_folder(tmp_path, settle=settle_signals(**settle))
    done = run("zamsense.wake", folder, folder / "bench.reads")
    assert figure(done, "settle_ns") == pytest.approx(expected, abs=2e-3)


def test_wake_settling_withheld_when_hold_stays(tmp_path):
    folder = wake_folder(tmp_path, settle=settle_signals(hold_fall=150e-9))
    done = run("zamsense.wake", folder, folder / "bench.reads")
    no_figure(done, "settle_ns")
    assert "HOLD is at" in done.stdout


def test_wake_settling_withheld_when_bitline_low(tmp_path):
    signals = settle_signals()
    signals["v(xdut.xcore.bl15)"] = [(0.0, 0.0), (200e-9, 0.5)]
    folder = wake_folder(tmp_path, settle=signals)
    done = run("zamsense.wake", folder, folder / "bench.reads")
    no_figure(done, "settle_ns")
    assert "v(xdut.xcore.bl15) is at" in done.stdout


def test_wake_settling_needs_its_file(tmp_path):
    folder = wake_folder(tmp_path)
    (folder / "settle.txt").unlink()
    done = run("zamsense.wake", folder, folder / "bench.reads")
    assert done.returncode != 0 and "settle.txt" in done.stderr


@pytest.mark.parametrize("slow_bit", [1, 15])
def test_wake_waits_for_last_bit(tmp_path, slow_bit):
    folder = wake_folder(tmp_path, lambda read, bit: 3.5e-9 if (read.number, bit) == (1, slow_bit) else 1.5e-9)
    done = run("zamsense.wake", folder, folder / "bench.reads")
    assert figure(done, "twake_ns") == pytest.approx(43.25, abs=1e-3)


# rows 16, 17 and 18 stand for the replica wordline, SAE and WDEN
@pytest.mark.parametrize("row", [3, 16, 17, 18])
def test_wake_withheld_for_wordline(tmp_path, row):
    folder = wake_folder(tmp_path, peaks={row: 0.35})
    done = run("zamsense.wake", folder, folder / "bench.reads")
    no_figure(done, "twake_ns")
    assert f"wl{row}) reaches 0.350 V" in done.stdout


def test_wake_allows_preset_write_cleared_before_the_wake(tmp_path):
    # WDEN, the last vector, starts high and falls long before PD does
    folder = wake_folder(tmp_path, preset={"v(xdut.wl18)": [(0.0, VDD), (1e-9, 0.0), (200e-9, 0.0)]})
    assert figure(run("zamsense.wake", folder, folder / "bench.reads"), "twake_ns") == pytest.approx(41.25, abs=1e-3)


def test_wake_allows_low_wordline_bump(tmp_path):
    folder = wake_folder(tmp_path, peaks={5: 0.25})
    assert figure(run("zamsense.wake", folder, folder / "bench.reads"), "twake_ns") == pytest.approx(41.25, abs=1e-3)


def test_wake_withheld_for_wrong_bit(tmp_path):
    folder = wake_folder(tmp_path, lambda read, bit: 18e-9 if (read.number, bit) == (3, 9) else 1.5e-9)
    done = run("zamsense.wake", folder, folder / "bench.reads")
    no_figure(done, "twake_ns")
    assert "read 3 of word 2" in done.stdout


def test_wake_needs_every_wordline(tmp_path):
    folder = wake_folder(tmp_path, wordlines=18)
    done = run("zamsense.wake", folder, folder / "bench.reads")
    assert done.returncode != 0 and "18 wordline vectors" in done.stderr


def test_wake_needs_power_down(tmp_path):
    folder = wake_folder(tmp_path)
    (folder / "q.txt").write_text((folder / "q.txt").read_text().replace("v(pd)", "v(pe)"))
    done = run("zamsense.wake", folder, folder / "bench.reads")
    assert done.returncode != 0 and "no vector v(pd)" in done.stderr


def test_discharged_supply_passes_figure(readback):
    folder, _ = readback
    (folder / "figures.txt").write_text("ipd_ua_raw = 1.25\nvddp_highest_raw = 3.6e-02\n")
    done = run("zamsense.bits", folder, folder / "bench.reads", "--gate", "ipd_ua", "--discharged", "vddp_highest",
               vdd=1.8)
    assert figure(done, "vddp_highest_fraction") == pytest.approx(0.02)
    assert figure(done, "ipd_ua") == pytest.approx(1.25)


def test_charged_supply_withholds_figure(readback):
    folder, _ = readback
    (folder / "figures.txt").write_text("ipd_ua_raw = 0.4\nvddp_highest_raw = 1.75\n")
    done = run("zamsense.bits", folder, folder / "bench.reads", "--gate", "ipd_ua", "--discharged", "vddp_highest",
               vdd=1.8)
    assert figure(done, "vddp_highest_fraction") == pytest.approx(1.75 / 1.8)
    no_figure(done, "ipd_ua")
    assert "withheld because vddp_highest" in done.stdout
