"""Read access time from CLK to Q."""

import argparse
import sys
from pathlib import Path

from zamsense.bits import BITS, OUTPUTS, CircuitFault, count_correct, read_outputs, read_reads
from zamsense.waves import WaveError, run_folder, supply

CLOCK = "v(clk)"


def toggling_reads(reads):
    """Reads whose word is the inverse of the one before, so that every Q bit must move."""
    chosen = [read for before, read in zip(reads, reads[1:]) if read.expected == before.expected ^ (1 << BITS) - 1]
    if not chosen:
        raise WaveError("no read inverts every bit of the read before it, so no access time can be taken")
    return chosen


def clock_edge(clock, read, vdd):
    rising = clock.crossings(vdd / 2, "rise", after=read.edge, before=read.strobe)
    if not rising:
        raise WaveError(f"CLK does not rise through vdd/2 between {read.edge * 1e9:g} and {read.strobe * 1e9:g} ns")
    return rising[0]


def access_times(outputs, clock, reads, vdd):
    """(delay in seconds, read, bit) for every bit of every toggling read, from CLK at vdd/2 to the last Q crossing."""
    correct, wrong = count_correct(outputs, reads, vdd)
    if wrong:
        raise CircuitFault(f"{len(reads) * BITS - correct} bits read back wrong ({wrong[0]}), so no access time is given.")
    times = []
    for read in toggling_reads(reads):
        edge = clock_edge(clock, read, vdd)
        for bit, wave in enumerate(outputs):
            crossings = wave.crossings(vdd / 2, "both", after=edge, before=read.strobe)
            if not crossings:
                raise CircuitFault(f"Q{bit} never crosses vdd/2 after the edge of read {read.number}, so no access time is given.")
            times.append((crossings[-1] - edge, read, bit))
    return times


def main():
    parser = argparse.ArgumentParser(description="Worst CLK-to-Q delay over the reads that invert every bit.")
    parser.add_argument("reads", type=Path, help="the bench's .reads file")
    options = parser.parse_args()
    try:
        folder, vdd = run_folder(), supply()
        reads = read_reads(options.reads)
        print(f"timing Q against CLK in {folder / 'q.txt'} at vdd/2 = {vdd / 2:.4g} V")
        *outputs, clock = read_outputs(folder, OUTPUTS + [CLOCK])
        times = access_times(outputs, clock, reads, vdd)
    except WaveError as error:
        sys.exit(f"error: {error}")
    except CircuitFault as fault:
        print(fault)
        return
    delay, read, bit = max(times, key=lambda item: item[0])
    print(f"{len(times)} bit transitions timed; the slowest is Q{bit} on read {read.number} of word {read.address}")
    print(f"tacc_ns = {delay * 1e9:.4f}")


if __name__ == "__main__":
    main()
