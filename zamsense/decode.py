"""Decode check across every address bit."""

import argparse
import sys
from pathlib import Path

import numpy as np

from zamsense.bits import BITS, OUTPUTS, CircuitFault, count_correct, read_outputs, read_reads
from zamsense.waves import WaveError, read_wrdata, run_folder, supply

CLOCK = "v(clk)"
ROWS = 16
WORDLINES = [f"v(xdut.wl{row})" for row in range(ROWS)]
# the level under which an unselected wordline counts as low
LOW_LIMIT = 0.1


def rising_edge(clock, read, vdd):
    edges = clock.crossings(vdd / 2, "rise", after=read.edge - 1e-9, before=read.strobe)
    if not edges:
        raise WaveError(f"CLK does not rise through vdd/2 near {read.edge * 1e9:g} ns")
    return edges[0]


def read_windows(clock, reads, vdd):
    """(read, CLK edge, window end) for each read; a window runs to the next rising edge, through the
    falling edge at which the latches take the next address."""
    edges = clock.crossings(vdd / 2, "rise")
    windows = []
    for read in reads:
        edge = rising_edge(clock, read, vdd)
        later = [moment for moment in edges if moment > edge + 1e-9]
        windows.append((read, edge, later[0] if later else clock.stop))
    return windows


def decode_timing(wordlines, windows, vdd):
    """For each read: CLK to its wordline at vdd/2, the highest other wordline in its window and its row."""
    timing = []
    for read, edge, end in windows:
        rises = wordlines[read.address].crossings(vdd / 2, "rise", after=edge, before=end)
        if not rises:
            raise CircuitFault(f"wordline {read.address} never rises in read {read.number}, so no decode timing is given.")
        others = [(wordlines[row].maximum(edge, end), row) for row in range(ROWS) if row != read.address]
        peak, row = max(others)
        timing.append({"read": read, "clock_to_wordline": rises[0] - edge, "other_peak": peak, "other_row": row})
    return timing


def overlap_time(wordlines, start, level=LOW_LIMIT):
    """Seconds after start during which two or more wordlines stand above the level, over the whole run."""
    time = wordlines[0].time
    high = np.sum([wave.value > level for wave in wordlines], axis=0) >= 2
    steps = np.diff(time)
    counted = high[:-1] & high[1:] & (time[:-1] >= start)
    return float(np.sum(steps[counted]))


def access_times(outputs, windows, vdd):
    """CLK to the last Q crossing before the strobe, for each bit of each read that inverts the word before."""
    times = []
    for (before, _, _), (read, edge, _) in zip(windows, windows[1:]):
        if read.expected != before.expected ^ (1 << BITS) - 1:
            continue
        for bit, wave in enumerate(outputs):
            crossings = wave.crossings(vdd / 2, "both", after=edge, before=read.strobe)
            if not crossings:
                raise CircuitFault(f"Q{bit} never crosses vdd/2 in read {read.number}, so no access time is given.")
            times.append(crossings[-1] - edge)
    return times


def main():
    parser = argparse.ArgumentParser(description="Wordlines and data of reads across every address bit.")
    parser.add_argument("reads", type=Path, help="the bench's .reads file")
    options = parser.parse_args()
    try:
        folder, vdd = run_folder(), supply()
        reads = read_reads(options.reads)
        print(f"checking {len(reads)} reads from {folder / 'q.txt'} at vdd/2 = {vdd / 2:.4g} V")
        *outputs, clock = read_outputs(folder, OUTPUTS + [CLOCK])
        correct, wrong = count_correct(outputs, reads, vdd)
        for line in wrong:
            print(line)
        print(f"bits_correct = {correct}")
        if wrong:
            raise CircuitFault(f"{len(reads) * BITS - correct} bits read back wrong, so no decode timing is given.")
        print(f"timing the wordlines in {folder / 'wordlines.txt'}")
        path = folder / "wordlines.txt"
        waves = read_wrdata(path)
        missing = [name for name in WORDLINES if name not in waves]
        if missing:
            raise WaveError(f"{path}: no vector {', '.join(missing)}")
        wordlines = [waves[name] for name in WORDLINES]
        windows = read_windows(clock, reads, vdd)
        timing = decode_timing(wordlines, windows, vdd)
        overlap = overlap_time(wordlines, windows[0][1])
        times = access_times(outputs, windows, vdd)
    except WaveError as error:
        sys.exit(f"error: {error}")
    except CircuitFault as fault:
        print(fault)
        return
    for entry in timing:
        read = entry["read"]
        print(f"read {read.number} of word {read.address}: CLK to wordline {entry['clock_to_wordline'] * 1e9:.3f} ns, "
              f"highest other wordline {entry['other_peak'] * 1e3:.1f} mV (row {entry['other_row']})")
    print(f"decode_clk_to_wl_ns = {max(entry['clock_to_wordline'] for entry in timing) * 1e9:.4f}")
    print(f"other_wl_peak_mv = {max(entry['other_peak'] for entry in timing) * 1e3:.2f}")
    print(f"two_wordlines_ns = {overlap * 1e9:.4f}")
    if times:
        print(f"{len(times)} bit transitions timed")
        print(f"decode_tacc_ns = {max(times) * 1e9:.4f}")


if __name__ == "__main__":
    main()
