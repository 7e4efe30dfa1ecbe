"""Tests of the decode check across every address bit."""

import pytest

from test_bits import VDD, clock, figure, outputs, ramps, run, write_reads, write_wrdata

# rows 15, 0 and 15, each read inverting the word before
READS = [(20, 15, "AAAA"), (40, 0, "5555"), (60, 15, "AAAA")]
STOP = 80e-9


def wordline_signals(reads, extra=None):
    """Each read's row rises 0.5 ns after its edge and falls 1.5 ns after it; extra adds (row, points)."""
    rows = {row: [] for row in range(16)}
    for read in reads:
        rows[read.address] += [(read.edge + 0.4e-9, VDD), (read.edge + 1.5e-9, 0.0)]
    signals = {f"v(xdut.wl{row})": ramps(points) if points else [(0.0, 0.0)] for row, points in rows.items()}
    for row, points in (extra or {}).items():
        name = f"v(xdut.wl{row})"
        signals[name] = sorted(signals[name] + points)
    signals = {name: points + [(STOP, points[-1][1])] for name, points in signals.items()}
    signals["v(xdut.xcore.rwl)"] = signals["v(xdut.wl15)"]
    signals["v(xdut.sae)"] = signals["v(xdut.wl15)"]
    return signals


def decode_folder(folder, extra=None, delay=lambda read, bit: 1.2e-9):
    reads = write_reads(folder / "bench.reads", READS)
    signals = outputs(reads, delay, STOP)
    signals["v(clk)"] = clock([20e-9, 40e-9, 60e-9], STOP)
    write_wrdata(folder / "q.txt", signals)
    write_wrdata(folder / "wordlines.txt", wordline_signals(reads, extra))
    return folder


def test_clock_to_wordline(tmp_path):
    # the clock crosses vdd/2 50 ps into its ramp and the wordline 100 ps into its own
    folder = decode_folder(tmp_path)
    done = run("zamsense.decode", folder, folder / "bench.reads")
    assert figure(done, "decode_clk_to_wl_ns") == pytest.approx(0.45, abs=1e-3)
    assert figure(done, "other_wl_peak_mv") == pytest.approx(0.0, abs=1e-6)
    assert figure(done, "two_wordlines_ns") == pytest.approx(0.0, abs=1e-6)
    assert figure(done, "bits_correct") == 48


def test_old_row_glitch_is_reported(tmp_path):
    # row 15 comes back to 0.3 V for a moment in the read of row 0
    glitch = {15: [(40.5e-9, 0.0), (40.6e-9, 0.3), (40.7e-9, 0.0)]}
    folder = decode_folder(tmp_path, glitch)
    done = run("zamsense.decode", folder, folder / "bench.reads")
    assert figure(done, "other_wl_peak_mv") == pytest.approx(300.0, abs=0.1)
    assert "(row 15)" in done.stdout


def test_overlap_of_two_rows_is_timed(tmp_path):
    # row 3 stands at VDD from 40.5 to 41.0 ns while row 0 is up
    overlap = {3: [(40.3e-9, 0.0), (40.5e-9, VDD), (41.0e-9, VDD), (41.2e-9, 0.0)]}
    folder = decode_folder(tmp_path, overlap)
    done = run("zamsense.decode", folder, folder / "bench.reads")
    assert figure(done, "two_wordlines_ns") > 0.4


def test_missing_row_withholds_timing(tmp_path):
    folder = decode_folder(tmp_path)
    reads = write_reads(folder / "bench.reads", READS)
    signals = wordline_signals(reads)
    signals["v(xdut.wl0)"] = [(0.0, 0.0), (STOP, 0.0)]
    write_wrdata(folder / "wordlines.txt", signals)
    done = run("zamsense.decode", folder, folder / "bench.reads")
    assert "decode_clk_to_wl_ns =" not in done.stdout
    assert "wordline 0 never rises" in done.stdout


def test_wrong_bits_withhold_timing(tmp_path):
    folder = decode_folder(tmp_path, delay=lambda read, bit: 30e-9 if (read.number, bit) == (2, 3) else 1.2e-9)
    done = run("zamsense.decode", folder, folder / "bench.reads")
    assert figure(done, "bits_correct") == 47
    assert "decode_clk_to_wl_ns =" not in done.stdout
