"""Wake time from PD falling to valid data."""

import argparse
import sys
from pathlib import Path

from zamsense.bits import BITS, OUTPUTS, CircuitFault, count_correct, read_outputs, read_reads
from zamsense.power_up import IDLE_LIMIT, idle_peak
from zamsense.waves import WaveError, read_wrdata, run_folder, supply

POWER_DOWN = "v(pd)"
# the 16 rows, the replica wordline, SAE and WDEN, the last two being controls
WORDLINES = 19
CONTROLS = 2
# VDDP, HOLD and the farthest column's bitlines, for the settling after the wake
SETTLE = ["v(xdut.vddp)", "v(xdut.hold)", "v(xdut.xcore.bl15)", "v(xdut.xcore.blb15)"]
# A rail has settled once it stays within 2% of VDD.
SETTLE_BAND = 0.02


def power_down_fall(power_down, vdd):
    falling = power_down.crossings(vdd / 2, "fall")
    if not falling:
        raise WaveError("PD never falls through vdd/2")
    return falling[0]


def check_wordlines(wordlines, until, wake):
    """Every wordline stays under the limit from the start to the first access, and SAE and WDEN from the fall of PD."""
    if len(wordlines) != WORDLINES:
        raise WaveError(f"{len(wordlines)} wordline vectors where the 16 rows, the replica, SAE and WDEN make {WORDLINES}")
    # The bench presets a write in flight at the start, which HOLD clears, so
    # SAE and WDEN are judged only through the wake.
    rows = idle_peak(wordlines[:-CONTROLS], until)
    controls = idle_peak(wordlines[-CONTROLS:], until, after=wake)
    name, peak = max(rows, controls, key=lambda pair: pair[1])
    if peak > IDLE_LIMIT:
        raise CircuitFault(f"{name} reaches {peak:.3f} V before the first access, over {IDLE_LIMIT} V, so no wake time is given.")
    print(f"highest of the wordlines, SAE and WDEN before the first access: {name} at {peak:.4f} V")


def last_entry(wave, level, after, until):
    """The time at which a rising wave last comes up through a level before a time; fails if it is below it then."""
    if wave.at(until) < level:
        raise CircuitFault(f"{wave.name} is at {wave.at(until):.3f} V at the first access, under {level:.3f} V, so no settling time is given.")
    rises = wave.crossings(level, "rise", after=after, before=until)
    return rises[-1] if rises else after


def settling(waves, fall, until, vdd):
    """Seconds from PD falling to the last of: VDDP and both bitlines within SETTLE_BAND of VDD, HOLD below vdd/2."""
    vddp, hold, bitline, bitline_bar = waves
    if hold.at(until) > vdd / 2:
        raise CircuitFault(f"HOLD is at {hold.at(until):.3f} V at the first access, so no settling time is given.")
    hold_falls = hold.crossings(vdd / 2, "fall", after=fall, before=until)
    parts = {"HOLD": hold_falls[-1] if hold_falls else fall}
    for name, wave in (("VDDP", vddp), ("BL15", bitline), ("BLB15", bitline_bar)):
        parts[name] = last_entry(wave, (1 - SETTLE_BAND) * vdd, fall, until)
    for name, time in parts.items():
        print(f"settled: {name} {(time - fall) * 1e9:.3f} ns after PD falls")
    return max(parts.values()) - fall


def wake_time(outputs, power_down, wordlines, reads, vdd):
    """Seconds from PD falling through vdd/2 to the last Q crossing of the first read after it."""
    correct, wrong = count_correct(outputs, reads, vdd)
    if wrong:
        raise CircuitFault(f"{len(reads) * BITS - correct} bits read back wrong ({wrong[0]}), so no wake time is given.")
    fall = power_down_fall(power_down, vdd)
    after = [read for read in reads if read.edge > fall]
    if not after:
        raise WaveError(f"no read follows the fall of PD at {fall * 1e9:g} ns")
    first = after[0]
    check_wordlines(wordlines, first.edge, fall)

    # Q is clamped low in power-down, so bits that read 0 may never move.
    last = [wave.crossings(vdd / 2, "both", after=fall, before=first.strobe) for wave in outputs]
    moved = [crossings[-1] for crossings in last if crossings]
    if not moved:
        raise CircuitFault(f"no Q bit moves between the fall of PD and the strobe of read {first.number}, so no wake time is given.")
    return max(moved) - fall, fall, first.edge


def main():
    parser = argparse.ArgumentParser(description="Time from PD falling to the first read's data, with wordlines guarded.")
    parser.add_argument("reads", type=Path, help="the bench's .reads file")
    options = parser.parse_args()
    try:
        folder, vdd = run_folder(), supply()
        reads = read_reads(options.reads)
        print(f"timing the wake in {folder / 'q.txt'} and {folder / 'wordlines.txt'} at vdd/2 = {vdd / 2:.4g} V")
        *outputs, power_down = read_outputs(folder, OUTPUTS + [POWER_DOWN])
        wordlines = list(read_wrdata(folder / "wordlines.txt").values())
        seconds, fall, first_edge = wake_time(outputs, power_down, wordlines, reads, vdd)
        print(f"timing the settling in {folder / 'settle.txt'}, within {SETTLE_BAND:.0%} of VDD")
        settle = settling(read_outputs(folder, SETTLE, "settle.txt"), fall, first_edge, vdd)
    except WaveError as error:
        sys.exit(f"error: {error}")
    except CircuitFault as fault:
        print(fault)
        return
    print(f"twake_ns = {seconds * 1e9:.4f}")
    print(f"settle_ns = {settle * 1e9:.4f}")


if __name__ == "__main__":
    main()
