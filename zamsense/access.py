"""Read access time from CLK to Q."""

import argparse
import sys
from pathlib import Path

from zamsense.bits import BITS, OUTPUTS, CircuitFault, count_correct, read_outputs, read_reads
from zamsense.waves import WaveError, run_folder, supply

CLOCK = "v(clk)"
# the farthest column and the wordlines of the rows that the access bench reads, in the core's extraction
ENABLE, BITLINE, BITLINE_BAR = "v(xdut.sae)", "v(xdut.xcore.bl15)", "v(xdut.xcore.blb15)"
# rows 0, 7, 8 and 15 move every address bit between reads
WORDLINES = {row: f"v(xdut.wl{row})" for row in (0, 7, 8, 12, 13, 14, 15)}
REPLICA_WORDLINE, REPLICA, DETECTOR = "v(xdut.xcore.rwl)", "v(xdut.xcore.rbl)", "v(xdut.xcore.xreplica_det)"
# words whose bits all match: every column's same bitline falls beside its neighbour's
SOLID = (0x0000, 0xFFFF)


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


def sense_timing(clock, wordlines, enable, bitline, bitline_bar, reads, vdd, replica=None, detector=None,
                 replica_wordline=None):
    """For each read: CLK to wordline, wordline to SAE, the wordline's fall after SAE, |BL - BLB| at SAE, the
    replica bitline's level where the detector's output rises through vdd/2, and the wordline to the replica
    wordline."""
    timing = []
    for read in reads:
        if read.address not in wordlines:
            raise WaveError(f"read {read.number} is of word {read.address}, whose wordline was not saved")
        edge = clock_edge(clock, read, vdd)
        wordline = wordlines[read.address]
        rise = wordline.crossings(vdd / 2, "rise", after=edge, before=read.strobe)
        enable_rise = enable.crossings(vdd / 2, "rise", after=edge, before=read.strobe)
        if not rise or not enable_rise:
            raise CircuitFault(f"the wordline or SAE never rises in read {read.number}, so no sense timing is given.")
        fall = wordline.crossings(vdd / 2, "fall", after=rise[0], before=read.strobe)
        if not fall:
            raise CircuitFault(f"the wordline never falls in read {read.number}, so no sense timing is given.")
        split = abs(bitline.at(enable_rise[0]) - bitline_bar.at(enable_rise[0]))
        entry = {"read": read, "clock_to_wordline": rise[0] - edge, "wordline_to_enable": enable_rise[0] - rise[0],
                 "wordline_after_enable": fall[0] - enable_rise[0], "split": split, "enable": enable_rise[0] - edge,
                 "other_wordline": max(other.maximum(edge, read.strobe) for row, other in wordlines.items()
                                       if row != read.address)}
        if replica is not None:
            entry["replica_at_enable"] = replica.at(enable_rise[0])
            trip = detector.crossings(vdd / 2, "rise", after=edge, before=enable_rise[0])
            if not trip:
                raise CircuitFault(f"the replica detector never rises before SAE in read {read.number}.")
            entry["trip"] = replica.at(trip[0])
        if replica_wordline is not None:
            replica_rise = replica_wordline.crossings(vdd / 2, "rise", after=edge, before=read.strobe)
            if not replica_rise:
                raise CircuitFault(f"the replica wordline never rises in read {read.number}, so no sense timing is given.")
            entry["wordline_to_replica"] = replica_rise[0] - rise[0]
        timing.append(entry)
    return timing


def split_by_kind(timing):
    """The reads of solid words and of the others, each kind present: {'solid': [...], 'alternating': [...]}."""
    kinds = {"solid": [entry for entry in timing if entry["read"].expected in SOLID],
             "alternating": [entry for entry in timing if entry["read"].expected not in SOLID]}
    return {kind: chosen for kind, chosen in kinds.items() if chosen}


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
        print(f"timing the farthest column in {folder / 'sense.txt'}")
        names = [ENABLE, BITLINE, BITLINE_BAR, REPLICA_WORDLINE, REPLICA, DETECTOR, *WORDLINES.values()]
        enable, bitline, bitline_bar, replica_wordline, replica, detector, *lines = read_outputs(folder, names, "sense.txt")
        timing = sense_timing(clock, dict(zip(WORDLINES, lines)), enable, bitline, bitline_bar, reads, vdd, replica, detector,
                              replica_wordline)
    except WaveError as error:
        sys.exit(f"error: {error}")
    except CircuitFault as fault:
        print(fault)
        return
    delay, read, bit = max(times, key=lambda item: item[0])
    print(f"{len(times)} bit transitions timed; the slowest is Q{bit} on read {read.number} of word {read.address}")
    for entry in timing:
        print(f"read {entry['read'].number}: CLK to wordline {entry['clock_to_wordline'] * 1e9:.3f} ns, "
              f"wordline to SAE {entry['wordline_to_enable'] * 1e9:.3f} ns, wordline to replica wordline "
              f"{entry['wordline_to_replica'] * 1e9:.3f} ns, wordline on {entry['wordline_after_enable'] * 1e9:.3f} ns "
              f"after SAE, split {entry['split'] * 1e3:.1f} mV (word {entry['read'].expected:04X}), replica bitline "
              f"{entry['replica_at_enable'] * 1e3:.1f} mV at SAE, other wordlines under {entry['other_wordline'] * 1e3:.1f} mV")
    slowest = next(entry for entry in timing if entry["read"] is read)
    print(f"clk_to_wl_ns = {slowest['clock_to_wordline'] * 1e9:.4f}")
    print(f"wl_to_sae_ns = {slowest['wordline_to_enable'] * 1e9:.4f}")
    print(f"sae_to_q_ns = {(delay - slowest['enable']) * 1e9:.4f}")
    print(f"wl_after_sae_ns = {max(entry['wordline_after_enable'] for entry in timing) * 1e9:.4f}")
    print(f"split_mv = {min(entry['split'] for entry in timing) * 1e3:.2f}")
    for kind, chosen in split_by_kind(timing).items():
        print(f"split_{kind}_mv = {min(entry['split'] for entry in chosen) * 1e3:.2f}")
    farthest = [entry for entry in timing if entry["read"].address == 15]
    if farthest:
        print(f"wl15_to_rwl_ns = {max(entry['wordline_to_replica'] for entry in farthest) * 1e9:.4f}")
        print(f"wl15_to_sae_ns = {max(entry['wordline_to_enable'] for entry in farthest) * 1e9:.4f}")
    print(f"rbl_trip_v = {min(entry['trip'] for entry in timing):.4f}")
    print(f"rbl_at_sae_v = {min(entry['replica_at_enable'] for entry in timing):.4f}")
    print(f"other_wl_peak_mv = {max(entry['other_wordline'] for entry in timing) * 1e3:.2f}")
    print(f"tacc_ns = {delay * 1e9:.4f}")


if __name__ == "__main__":
    main()
