#!/usr/bin/env python3
"""Macro stimulus generator."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCES = ROOT / "benches" / "sequences"
STIMULUS = ROOT / "benches" / "stimulus"

WORDS = 16
BITS = 16
ADDRESS_BITS = 4
SOURCE_OHMS = 500
SUPPLY_OHMS = 10

# Times are whole picoseconds throughout, so that edges never drift by rounding.
UNITS = {"f": 1e-3, "p": 1, "n": 1e3, "u": 1e6, "m": 1e9, "": 1e12}
HEADER_DEFAULTS = {"period": 20000, "hold": 2000, "edge": 100, "pd_delay": 300}
# A supply ramp is optional: without one, the deck holds VDD at its level.
# Read pacing is optional too: a breakpoint every read_pace for read_window
# after each read's edge, for the benches that time their reads.
HEADER_OPTIONS = {**HEADER_DEFAULTS, "supply_ramp": None, "read_pace": None, "read_window": None}

# Step pacing across the VDDP ramps (design notes, "A long time step flipped
# bitcells in the wake bench"): a breakpoint every PACE_SPACING for PACE_WINDOW
# after time zero and after each change of PD keeps ngspice's steps near 0.1 ns
# there, while the decks let the step grow elsewhere. The window is twice the
# slowest ramp seen, HOLD falling 7.1 ns after PD at ss and -20 C.
PACE_SPACING = 250
PACE_WINDOW = 16000


class SequenceError(Exception):
    pass


@dataclasses.dataclass
class Cycle:
    kind: str
    address: int = 0
    data: int = 0
    line: int = 0


@dataclasses.dataclass
class Read:
    number: int
    edge: int
    address: int
    expected: int
    strobe: int


@dataclasses.dataclass
class Sequence:
    name: str
    source: str
    timing: dict
    cycles: list
    preloads: dict

    @property
    def stop(self):
        return (len(self.cycles) + 2) * self.timing["period"]

    def edge(self, index):
        return (index + 1) * self.timing["period"]


def parse_time(text, where):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise SequenceError(f"{where}: '{text}' is not a time such as 20n or 100p")
    picoseconds = float(match[1]) * UNITS[match[2]]
    if abs(picoseconds - round(picoseconds)) > 1e-6 or round(picoseconds) <= 0:
        raise SequenceError(f"{where}: '{text}' is not a positive whole number of picoseconds")
    return round(picoseconds)


def parse_address(text, where):
    if not re.fullmatch(r"\d+", text) or int(text) >= WORDS:
        raise SequenceError(f"{where}: address '{text}' is not a word number 0 to {WORDS - 1}")
    return int(text)


def parse_data(text, where):
    if not re.fullmatch(r"[0-9a-fA-F]{4}", text):
        raise SequenceError(f"{where}: data '{text}' is not four hexadecimal digits")
    return int(text, 16)


def read_sequence(path):
    path = Path(path)
    if not path.is_file():
        raise SequenceError(f"{path}: no such sequence file")
    path = path.resolve()
    timing, cycles, preloads = dict(HEADER_OPTIONS), [], {}
    arguments = {"write": 2, "read": 1, "idle": 0, "sleep": 0, "wake": 0, "preload": 2}
    for number, raw in enumerate(path.read_text().split("\n"), 1):
        where = f"{path.name}:{number}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in HEADER_OPTIONS:
            if len(words) != 2:
                raise SequenceError(f"{where}: '{keyword}' takes one time")
            if cycles:
                raise SequenceError(f"{where}: '{keyword}' must come before the first cycle")
            timing[keyword] = parse_time(words[1], where)
            continue
        if keyword not in arguments:
            raise SequenceError(f"{where}: unknown keyword '{words[0]}'")
        if len(words) - 1 != arguments[keyword]:
            raise SequenceError(f"{where}: '{keyword}' takes {arguments[keyword]} arguments, not {len(words) - 1}")
        if keyword == "preload":
            if cycles:
                raise SequenceError(f"{where}: preload must come before the first cycle")
            preloads[parse_address(words[1], where)] = parse_data(words[2], where)
            continue
        cycle = Cycle(keyword, line=number)
        if keyword in ("write", "read"):
            cycle.address = parse_address(words[1], where)
        if keyword == "write":
            cycle.data = parse_data(words[2], where)
        cycles.append(cycle)
    if not cycles:
        raise SequenceError(f"{path}: no cycles")
    if max(timing["hold"], timing["pd_delay"]) + timing["edge"] >= timing["period"] // 2:
        raise SequenceError(f"{path}: hold and pd_delay, plus an edge, must fit inside half a period")
    if (timing["read_pace"] is None) != (timing["read_window"] is None):
        raise SequenceError(f"{path}: read_pace and read_window go together")
    if timing["read_pace"] is not None and not 0 < timing["read_pace"] <= timing["read_window"] < timing["period"]:
        raise SequenceError(f"{path}: read_pace must be above zero and within read_window, and read_window within a period")
    if timing["period"] % 4:
        raise SequenceError(f"{path}: the period must be a multiple of 4 ps, so that the strobe is a whole picosecond")
    sequence = Sequence(path.stem, path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name,
                        timing, cycles, preloads)
    check_power_down(sequence)
    check_power_up(sequence)
    return sequence


def check_power_down(sequence):
    # The macro takes its first access at the second rising edge after PD falls.
    asleep, woke = False, None
    for index, cycle in enumerate(sequence.cycles):
        where = f"{sequence.name}.seq:{cycle.line}"
        if cycle.kind == "sleep":
            asleep = True
        elif cycle.kind == "wake":
            if not asleep:
                raise SequenceError(f"{where}: wake while not asleep")
            asleep, woke = False, index
        elif asleep:
            raise SequenceError(f"{where}: '{cycle.kind}' during power-down; wake first")
        elif cycle.kind in ("read", "write") and woke is not None and index == woke + 1:
            raise SequenceError(f"{where}: an access at the first edge after wake; the macro takes the second")


def check_power_up(sequence):
    # The macro powers up from no preset state, idle until two periods after VDD reaches its level.
    ramp = sequence.timing["supply_ramp"]
    if ramp is None:
        return
    if sequence.preloads:
        raise SequenceError(f"{sequence.name}.seq: preload with a supply ramp; the array powers up with no preset state")
    ready = ramp + 2 * sequence.timing["period"]
    for index, cycle in enumerate(sequence.cycles):
        if cycle.kind != "idle" and sequence.edge(index) < ready:
            raise SequenceError(f"{sequence.name}.seq:{cycle.line}: '{cycle.kind}' at {format_time(sequence.edge(index))}, "
                                f"before two periods after the supply ramp ends ({format_time(ready)})")


def expected_reads(sequence):
    memory, reads = dict(sequence.preloads), []
    for index, cycle in enumerate(sequence.cycles):
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            if cycle.address not in memory:
                raise SequenceError(f"{sequence.name}.seq:{cycle.line}: read of word {cycle.address}, which holds no known data")
            # strobe three quarters of a period after the edge
            edge = sequence.edge(index)
            strobe = edge + sequence.timing["period"] * 3 // 4
            reads.append(Read(len(reads) + 1, edge, cycle.address, memory[cycle.address], strobe))
    return reads


def input_levels(sequence):
    """Each port's level for every cycle, then for the spare period."""
    levels = {port: [] for port in ports()}
    state = {port: 0 for port in levels}
    for cycle in sequence.cycles + [Cycle("idle")]:
        state["ce"] = int(cycle.kind in ("read", "write"))
        if cycle.kind in ("read", "write"):
            state["we"] = int(cycle.kind == "write")
            for bit in range(ADDRESS_BITS):
                state[f"a{bit}"] = cycle.address >> bit & 1
        if cycle.kind == "write":
            for bit in range(BITS):
                state[f"d{bit}"] = cycle.data >> bit & 1
        if cycle.kind in ("sleep", "wake"):
            state["pd"] = int(cycle.kind == "sleep")
        for port in levels:
            levels[port].append(state[port])
    return levels


def ports():
    return ["ce", "we", *(f"a{bit}" for bit in range(ADDRESS_BITS)), *(f"d{bit}" for bit in range(BITS)), "pd"]


def nanoseconds(picoseconds):
    whole, fraction = divmod(picoseconds, 1000)
    return f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")


def format_time(picoseconds):
    return f"{nanoseconds(picoseconds)}n" if picoseconds else "0"


def level_text(level, time=None, ramp=None):
    """0 or vdd; during a supply ramp, a high level follows VDD as the always-on logic's output does."""
    if not level:
        return "0"
    if ramp is None or time >= ramp:
        return "{vdd}"
    return f"{{vdd*{time}/{ramp}}}"


def follow_supply(points, ramp):
    """Points with one added where a high level spans the end of the supply ramp, so that it follows VDD."""
    for (start, level), (stop, next_level) in zip(points, points[1:]):
        if start < ramp < stop:
            if level != next_level:
                raise SequenceError(f"an input edge at {format_time(start)} spans the end of the supply ramp")
            if level:
                return sorted(points + [(ramp, level)])
    if points[-1][0] < ramp and points[-1][1]:
        return points + [(ramp, points[-1][1])]
    return points


def waveform(start_level, changes, edge):
    """PWL points for a signal that starts at a level and ramps at each change time."""
    points, level = [(0, start_level)], start_level
    for time, new_level in changes:
        if new_level == level:
            continue
        if time < points[-1][0] + edge:
            raise SequenceError(f"edges at {format_time(points[-1][0])} and {format_time(time)} overlap")
        points += [(time, level), (time + edge, new_level)]
        level = new_level
    return points


def source_lines(port, points, ramp=None):
    pairs = [f"{format_time(time)} {level_text(level, time, ramp)}" for time, level in points]
    lines = [f"v{port} {port}_src 0 PWL("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines[-1] += ")"
    return lines + [f"r{port} {port}_src {port} {SOURCE_OHMS}", ""]


def stimulus_text(sequence):
    timing = sequence.timing
    period, hold, edge = timing["period"], timing["hold"], timing["edge"]
    count = len(sequence.cycles)
    ramp = timing["supply_ramp"]
    lines = [f"* Generated by scripts/make_stimulus.py from {sequence.source}; do not edit.",
             f"* {count} cycles of {format_time(period)} and one spare period; stop time {format_time(sequence.stop)}",
             f"* Each input is a PWL source at 0 or vdd with {format_time(edge)} edges, through {SOURCE_OHMS} ohm.",
             ""]

    # supply ramp from 0 V
    if ramp is not None:
        lines[3:3] = [f"* VDD ramps from 0 V over {format_time(ramp)} through {SUPPLY_OHMS} ohm, and a high input follows it."]
        lines += ["* supply from 0 V",
                  f"vsupply vdd_src 0 PWL(0 0 {format_time(ramp)} {{vdd}})",
                  f"rsupply vdd_src vdd {SUPPLY_OHMS}", ""]

    # clock
    clock = []
    for index in range(count + 1):
        rise = sequence.edge(index)
        clock += [(rise, 1), (rise + period // 2, 0)]
    points = waveform(0, clock, edge)
    if ramp is not None:
        points = follow_supply(points, ramp)
    lines += ["* clock, first rising edge at one period"] + source_lines("clk", points, ramp)

    # inputs launched after each edge
    levels = input_levels(sequence)
    for port in ports():
        if port == "pd":
            # A flop on CLK launches PD, so it moves just after the edge. A sequence that begins with sleep starts in power-down.
            changes = [(sequence.edge(index) + timing["pd_delay"], level) for index, level in enumerate(levels[port])]
            points = waveform(int(sequence.cycles[0].kind == "sleep"), changes, edge)
        else:
            changes = [(sequence.edge(index - 1) + hold, level) for index, level in enumerate(levels[port]) if index]
            points = waveform(levels[port][0], changes, edge)
        if ramp is not None:
            points = follow_supply(points, ramp)
        lines += source_lines(port, points, ramp)

    lines += pace_lines(sequence, levels["pd"])

    # preloaded words
    if sequence.preloads:
        lines.append("* preloaded words")
        for address, word in sorted(sequence.preloads.items()):
            for bit in range(BITS):
                value = word >> bit & 1
                storage = bitcell_nodes(address, bit)
                lines.append(f".ic v({storage[0]})={level_text(value)} v({storage[1]})={level_text(1 - value)}")
        lines.append("")
    return "\n".join(lines)


def bitcell_nodes(row, column):
    """The storage nodes q and qb of one bitcell in the macro, as the core's extraction names them.

    Strip k holds columns 4k to 4k + 3. The core is simulated from its flat
    extraction, which joins the hierarchical names of its schematic with '_'."""
    cell = f"xdut.xcore.xstrip{column // 4}_xr{row}c{column % 4}"
    return f"{cell}_q", f"{cell}_qb"


def ramp_starts(sequence, power_down):
    """Times at which VDDP starts to move: power-up at time zero, then each change of PD."""
    starts = [] if power_down[0] else [0]
    for index, level in enumerate(power_down):
        before = power_down[index - 1] if index else power_down[0]
        if level != before:
            starts.append(sequence.edge(index) + sequence.timing["pd_delay"])
    return starts


def pace_lines(sequence, power_down):
    """A source whose PWL corners put a breakpoint every PACE_SPACING across each VDDP ramp, and every read_pace
    for read_window after each read's edge."""
    times = {0}
    for start in ramp_starts(sequence, power_down):
        stop = min(start + PACE_WINDOW, sequence.stop)
        times.update(range(start, stop + 1, PACE_SPACING))
    spacing, window = sequence.timing["read_pace"], sequence.timing["read_window"]
    if spacing is not None:
        for read in expected_reads(sequence):
            times.update(range(read.edge, read.edge + window + 1, spacing))
    points = [(time, 0) for time in sorted(times)]
    pairs = [f"{format_time(time)} 0" for time, _ in points]
    lines = [f"* step pacing: a breakpoint every {format_time(PACE_SPACING)} for {format_time(PACE_WINDOW)} "
             "after power-up and each change of PD", "vpace pace 0 PWL("]
    if spacing is not None:
        lines[0:0] = [f"* read pacing: a breakpoint every {format_time(spacing)} for {format_time(window)} after each read's edge"]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines[-1] += ")"
    return lines + ["rpace pace 0 1meg", ""]


def reads_text(sequence):
    reads = expected_reads(sequence)
    lines = [f"# Generated by scripts/make_stimulus.py from {sequence.source}; do not edit.",
             f"# Rising CLK edge, word, expected data and strobe time of each read; stop time {format_time(sequence.stop)}",
             "read edge_ns address expected strobe_ns"]
    for read in reads:
        lines.append(f"{read.number} {nanoseconds(read.edge)} {read.address} {read.expected:04X} {nanoseconds(read.strobe)}")
    return "\n".join(lines) + "\n"


def generate(path, output):
    sequence = read_sequence(path)
    texts = {f"{sequence.name}.spice": stimulus_text(sequence), f"{sequence.name}.reads": reads_text(sequence)}
    output.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (output / name).write_text(text)
    print(f"{sequence.name}: {len(sequence.cycles)} cycles, {len(expected_reads(sequence))} reads, "
          f"stop {format_time(sequence.stop)} -> {', '.join(texts)}")


def main():
    parser = argparse.ArgumentParser(description="Write PWL stimulus and expected reads from sequence files.")
    parser.add_argument("sequences", nargs="*", type=Path, help="sequence files (default: every benches/sequences/*.seq)")
    parser.add_argument("--output", type=Path, default=STIMULUS, help="folder for the .spice and .reads files")
    options = parser.parse_args()
    paths = options.sequences or sorted(SEQUENCES.glob("*.seq"))
    if not paths:
        sys.exit(f"error: no sequence files in {SEQUENCES}")
    try:
        for path in paths:
            generate(path, options.output)
    except SequenceError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
