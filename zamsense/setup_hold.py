"""Setup and hold of the macro's inputs."""

import dataclasses
import sys

import numpy as np

from . import search
from .waves import WaveError, supply

DECKS = search.ROOT / "benches" / "timing"
FLOP_DECK = DECKS / "setup_hold.sp"
PD_DECK = DECKS / "pd_hold.sp"
CONTROL = search.ROOT / "spice" / "zam_ctrl.spice"
READ_PATH = search.ROOT / "spice" / "zam_readpath.spice"

# bisection steps of every search, and the allowed CLK-to-Q rise over the settled input's
STEPS = 8
SLOWDOWN = 1.1

# source timing in seconds
# Each source ramps over RAMP around its change time. The flop runs load the
# other value at FIRST, and measure at SECOND; the reference and the hold runs
# settle the measured value at SETTLE.
RAMP = 100e-12
FIRST, SETTLE, SECOND = 20e-9, 22e-9, 30e-9
HIGH_TIME = 5e-9
FLOP_STOP = 32e-9
MAX_STEP = "0.5n"
# breakpoints as (start, stop, spacing): across the VDDP ramp and about each edge
FLOP_PACING = [(0.0, 16e-9, 250e-12), (FIRST - 0.2e-9, FIRST + 1.5e-9, 20e-12), (SECOND - 0.7e-9, FLOP_STOP, 20e-12)]

# ranges as (passing end, failing end): the setup before SECOND, the hold after it
RANGES = {"setup": (1.5e-9, -0.5e-9), "hold": (1e-9, -1e-9), "pd": (4e-9, 0.0)}

# inputs: their pins in the copy, the flop outputs that capture them, and the copy that switches them
PINS = {"ce": ["ce"], "we": ["we"], "a": [f"a{bit}" for bit in range(4)], "d": [f"d{bit}" for bit in range(16)]}
OUTPUTS = {"ce": ["xctrl.act"], "we": ["xctrl.weq"], "a": [f"aq{bit}" for bit in range(4)], "d": [f"dq{bit}" for bit in range(16)]}
COPY_GROUPS = {"access": ["ce"], "inputs": ["we", "a", "d"]}
CIRCUITS = {"access": "zam_timing_access", "inputs": "zam_timing_inputs"}
# One ngspice run of a step's eight copies took 4.3 GB, so a step runs its copies in parts.
COPIES_PER_RUN = 2
ORDER = ["clk", "ce", "we", *PINS["a"], *PINS["d"]]

# read path runs: edges at 10 (idle), 30 (read), 50 (write) and 70 ns (read, then PD)
PERIOD = 20e-9
PD_EDGES = [10e-9, 30e-9, 50e-9, 70e-9]
PD_STOP = 75e-9
PD_PACING = [(0.0, 16e-9, 250e-12), (PD_EDGES[1], PD_EDGES[1] + 3e-9, 50e-12), (PD_EDGES[2], PD_EDGES[2] + 3e-9, 50e-12),
             (PD_EDGES[3] - 0.2e-9, PD_EDGES[3] + 3e-9, 20e-12)]
INPUT_DELAY = 2e-9
# the read path's farthest cell, its column's other cells, and its nets
FARTHEST = "xcore.xfar"
COLUMN_CELLS = [f"xcore.xcol{row}" for row in range(15)]


@dataclasses.dataclass(frozen=True)
class Test:
    group: str
    value: int
    kind: str
    offset: float = 0.0

    @property
    def key(self):
        return (self.group, self.value, self.kind)


# Waveforms

def pwl(initial, changes):
    """PWL points of a logic level: the initial level, then (time, level) changes, each ramped over RAMP."""
    if initial not in (0, 1):
        raise ValueError(f"a logic level is 0 or 1, not {initial!r}")
    points, level = [(0.0, initial)], initial
    for moment, new in sorted(changes):
        if new not in (0, 1):
            raise ValueError(f"a logic level is 0 or 1, not {new!r}")
        if new == level:
            continue
        start = moment - RAMP / 2
        if start <= points[-1][0]:
            raise ValueError(f"a change at {moment * 1e9:.4g} ns comes too soon after the one before")
        points += [(start, level), (moment + RAMP / 2, new)]
        level = new
    if len(points) == 1:
        return f"dc {'{vdd}' if initial else '0'}"
    return "pwl(" + " ".join(f"{time * 1e9:.6g}n {'{vdd}' if high else '0'}" for time, high in points) + ")"


def capture_delay(time, output, vdd, value, edge, stop):
    """Edge to the output's last crossing of vdd/2 before stop, or None if it ends at the other value.

    The output must hold the other value at the edge, or the edge before did not load it."""
    time, output = np.asarray(time, float), np.asarray(output, float)
    if value not in (0, 1):
        raise ValueError(f"a logic level is 0 or 1, not {value!r}")
    if not time[0] <= edge < stop <= time[-1]:
        raise search.SimulationError(f"the window {edge:g} to {stop:g} s is not inside the waveform")
    half = vdd / 2
    if (np.interp(edge, time, output) > half) == bool(value):
        raise search.SimulationError(f"the output already holds {value} at the edge, so the edge before did not load {1 - value}")
    if (np.interp(stop, time, output) > half) != bool(value):
        return None
    inside = (time > edge) & (time < stop)
    times = np.concatenate(([edge], time[inside], [stop]))
    levels = np.concatenate(([np.interp(edge, time, output)], output[inside], [np.interp(stop, time, output)]))
    above = levels > half
    index = np.nonzero(above[:-1] != above[1:])[0][-1]
    start, end = levels[index], levels[index + 1]
    moment = times[index] + (half - start) / (end - start) * (times[index + 1] - times[index])
    return float(moment - edge)


def passes(delays, references, slowdown=SLOWDOWN):
    """Every output took its value, with its delay at most slowdown times its settled delay."""
    if len(delays) != len(references):
        raise ValueError(f"{len(delays)} delays for {len(references)} references")
    return all(delay is not None and delay <= slowdown * reference for delay, reference in zip(delays, references))


# Bisection

def bisect(judge, ranges, steps=STEPS):
    """Bisect every range at once, one judge call a step.

    ranges is {key: (passing end, failing end)}, and judge(step, {key: point}) returns {key: (passed, figure)}.
    Returns ({key: (passing point, failing point, figure at the passing point)}, {key: error}). The ends of a
    range are never simulated, so a search that never passed, or never failed, has no result."""
    if steps < 1:
        raise ValueError("a bisection takes one step or more")
    state = {key: [good, bad, None] for key, (good, bad) in ranges.items()}
    for step in range(1, steps + 1):
        points = {key: (good + bad) / 2 for key, (good, bad, _) in state.items()}
        results = judge(step, points)
        if missing := [key for key in points if key not in results]:
            raise search.SimulationError(f"step {step} judged no result for {', '.join(map(str, missing))}")
        for key, point in points.items():
            passed, figure = results[key]
            if passed:
                state[key][0], state[key][2] = point, figure
            else:
                state[key][1] = point
    found, errors = {}, {}
    for key, (good, bad, figure) in state.items():
        if figure is None:
            errors[key] = f"every step failed, so the boundary lies beyond the passing end {ranges[key][0] * 1e12:+.0f} ps"
        elif bad == ranges[key][1]:
            errors[key] = f"every step passed, so the boundary lies beyond the failing end {ranges[key][1] * 1e12:+.0f} ps"
        else:
            found[key] = (good, bad, figure)
    return found, errors


# Flop runs

def group_levels(test):
    """The (initial, changes) of a group's pins for a test: the other value at FIRST, the value at SECOND."""
    other = 1 - test.value
    if test.kind == "reference":
        return other, [(SETTLE, test.value)]
    if test.kind == "setup":
        return other, [(SECOND - test.offset, test.value)]
    if test.kind == "hold":
        return other, [(SETTLE, test.value), (SECOND + test.offset, other)]
    raise ValueError(f"unknown test kind {test.kind!r}")


def pacing(windows):
    """A source whose PWL corners put a breakpoint at every spacing within each (start, stop, spacing) window."""
    corners = sorted({round(moment * 1e12) for start, stop, spacing in windows
                      for moment in np.arange(start, stop + spacing / 2, spacing)})
    points = " ".join(f"{corner / 1e3:g}n 0" for corner in corners)
    return f"VPACE pace 0 pwl({points})\nRPACE pace 0 1meg"


def part_of(group):
    return next(name for name, groups in COPY_GROUPS.items() if group in groups)


def flop_copy(number, tests):
    """Cards of one copy of the control: its clock, and its groups switched for the given tests, the others low."""
    by_group = {test.group: test for test in tests}
    parts = {part_of(test.group) for test in tests}
    if len(parts) != 1:
        raise ValueError(f"tests of {', '.join(sorted(parts))} share one copy")
    levels = {"clk": (0, [(FIRST, 1), (FIRST + HIGH_TIME, 0), (SECOND, 1), (SECOND + HIGH_TIME, 0)])}
    for group, pins in PINS.items():
        for pin in pins:
            levels[pin] = group_levels(by_group[group]) if group in by_group else (0, [])
    cards = [f"* copy {number}: " + ", ".join(f"{test.kind} of {test.group.upper()} for {test.value}" for test in tests)]
    for pin in ORDER:
        cards += [f"V{number}_{pin} p{number}_{pin}_source 0 {pwl(*levels[pin])}",
                  f"R{number}_{pin} p{number}_{pin}_source p{number}_{pin} 500"]
    ports = " ".join(f"p{number}_{pin}" for pin in ORDER)
    cards.append(f"X{number} {ports} vdd 0 {CIRCUITS[parts.pop()]}")
    return "\n".join(cards)


def flop_vectors(number, tests):
    vectors = [f"v(p{number}_clk)", f"v(x{number}.hold)"]
    for test in tests:
        vectors += [f"v(p{number}_{pin})" for pin in PINS[test.group]]
        vectors += [f"v(x{number}.{output})" for output in OUTPUTS[test.group]]
    return vectors


def copies_of(tests):
    """Tests grouped into copies: the access flop alone, the other inputs together, for each value and kind."""
    copies = {}
    for test in tests:
        part = part_of(test.group)
        copies.setdefault((part, test.value, test.kind), []).append(test)
    return list(copies.values())


def run_copies(header, netlist, folder, stem, template, includes, cards, vectors, stop, windows, initial=""):
    deck = search.fill_template(template, {
        "HEADER": search.require_file(header, "header").resolve(),
        "NETLIST": search.require_file(netlist, "netlist").resolve(),
        "INCLUDES": "\n".join(f'.include "{search.require_file(path, "netlist").resolve()}"' for path in includes),
        "COPIES": "\n\n".join(cards), "INITIAL": initial, "STOP": f"{stop * 1e9:g}n", "MAXSTEP": MAX_STEP,
        "PACING": pacing(windows),
        "WAVES": f"{stem}.txt", "VECTORS": " ".join(vectors)})
    path = folder / f"{stem}.txt"
    path.unlink(missing_ok=True)
    search.run_ngspice(deck, folder, stem)
    waves = search.read_wrdata(path)
    if lost := [name for name in vectors if name not in waves]:
        raise search.SimulationError(f"{path} lacks {', '.join(lost)}")
    return waves


def check_released(waves, number, vdd, start, stop):
    """HOLD of a copy is low from start to stop, so its flops are out of reset."""
    time, hold = waves["time"], waves[f"v(x{number}.hold)"]
    inside = (time >= start) & (time <= stop)
    if np.interp(start, time, hold) > 0.1 * vdd or np.any(hold[inside] > 0.1 * vdd):
        raise search.SimulationError(f"HOLD of copy {number} is still high after {start * 1e9:g} ns, so its flops are held in reset")


def pin_change(waves, name, vdd, rising, after):
    moment = search.crossing_time(waves["time"], waves[name], vdd / 2, falling=not rising, after=after)
    if moment is None:
        raise search.SimulationError(f"{name} never {'rises' if rising else 'falls'} through vdd/2 after {after * 1e9:g} ns")
    return moment


def simulate_flops(header, netlist, folder, stem, tests, vdd):
    """Run the tests in copies of the control; returns {key: (delays of its outputs, time measured at the pins)}.

    The time is the setup (CLK less the earliest pin's change) or the hold (the latest pin's change less CLK)."""
    groups, results = copies_of(tests), {}
    for start in range(0, len(groups), COPIES_PER_RUN):
        part = groups[start:start + COPIES_PER_RUN]
        name = stem if len(groups) <= COPIES_PER_RUN else f"{stem}_{start // COPIES_PER_RUN + 1}"
        results |= judge_flops(header, netlist, folder, name, part, vdd)
    return results


def judge_flops(header, netlist, folder, stem, groups, vdd):
    cards = [flop_copy(number, group) for number, group in enumerate(groups)]
    vectors = [name for number, group in enumerate(groups) for name in flop_vectors(number, group)]
    waves = run_copies(header, netlist, folder, stem, FLOP_DECK, [CONTROL], cards, vectors, FLOP_STOP, FLOP_PACING)
    time, results = waves["time"], {}
    for number, group in enumerate(groups):
        check_released(waves, number, vdd, FIRST - 2e-9, FLOP_STOP)
        edge = pin_change(waves, f"v(p{number}_clk)", vdd, True, SETTLE + 1e-9)
        for test in group:
            delays = [capture_delay(time, waves[f"v(x{number}.{output})"], vdd, test.value, edge, FLOP_STOP)
                      for output in OUTPUTS[test.group]]
            measured = None
            if test.kind != "reference":
                changes = [pin_change(waves, f"v(p{number}_{pin})", vdd, (test.kind == "setup") == bool(test.value), SETTLE + 1e-9)
                           for pin in PINS[test.group]]
                measured = edge - min(changes) if test.kind == "setup" else max(changes) - edge
            results[test.key] = (delays, measured)
    return results


# Read path runs

def pd_copy(number, value, pd_offset):
    """Cards of one read path: read the other value, write value, read it back with PD rising pd_offset after the edge."""
    other, last = 1 - value, PD_EDGES[-1]
    levels = {"clk": (0, [change for edge in PD_EDGES for change in ((edge, 1), (edge + PERIOD / 2, 0))]),
              "ce": (0, [(PD_EDGES[0] + INPUT_DELAY, 1)]),
              "we": (0, [(PD_EDGES[1] + INPUT_DELAY, 1), (PD_EDGES[2] + INPUT_DELAY, 0)]),
              **{f"a{bit}": (1, []) for bit in range(4)}, "d15": (value, []),
              "pd": (0, [] if pd_offset is None else [(last + pd_offset, 1)])}
    when = "PD stays low" if pd_offset is None else f"PD {pd_offset * 1e9:.4f} ns after the last edge"
    cards = [f"* copy {number}: reads {other}, writes {value}, reads {value}; {when}"]
    for pin, (initial, changes) in levels.items():
        cards += [f"V{number}_{pin} p{number}_{pin}_source 0 {pwl(initial, changes)}",
                  f"R{number}_{pin} p{number}_{pin}_source p{number}_{pin} 500"]
    ports = " ".join(f"p{number}_{pin}" for pin in ["clk", "ce", "we", "a0", "a1", "a2", "a3", "d15"])
    cards.append(f"X{number} {ports} p{number}_q15 p{number}_pd vdd 0 zam_readpath")
    cards.append(f"C{number}_q15 p{number}_q15 0 10f")
    return "\n".join(cards)


def pd_initial(number, value):
    """The farthest cell holds the other value, and the rest of its column the other value too."""
    level = {0: "0", 1: "{vdd}"}
    other = 1 - value
    cells = [(FARTHEST, other)] + [(cell, other) for cell in COLUMN_CELLS]
    return "\n".join(f".ic v(x{number}.{cell}.q)={level[bit]} v(x{number}.{cell}.qb)={level[1 - bit]}" for cell, bit in cells)


def pd_vectors(number):
    return [f"v(p{number}_clk)", f"v(p{number}_pd)", f"v(p{number}_q15)", f"v(x{number}.qb15)",
            f"v(x{number}.{FARTHEST}.q)", f"v(x{number}.{FARTHEST}.qb)"]


def read_result(waves, number, value, vdd):
    """Delays of the decision (QB15) and of Q15 after the last edge, whether Q15 settled, and the cell's data at the end.

    Q15 settles when it comes within a tenth of VDD of its value after its crossing."""
    time = waves["time"]
    edge = pin_change(waves, f"v(p{number}_clk)", vdd, True, PD_EDGES[-1] - 1e-9)
    decision = first_change(time, waves[f"v(x{number}.qb15)"], vdd, 1 - value, edge, "QB15")
    output = waves[f"v(p{number}_q15)"]
    delay = first_change(time, output, vdd, value, edge, "Q15")
    crossing = None if delay is None else edge + delay
    settled = False
    if crossing is not None:
        after = output[time >= crossing]
        settled = bool(np.max(after) >= 0.9 * vdd) if value else bool(np.min(after) <= 0.1 * vdd)
    cell = waves[f"v(x{number}.{FARTHEST}.q)"][-1] - waves[f"v(x{number}.{FARTHEST}.qb)"][-1]
    kept = abs(cell) > vdd / 2 and (cell > 0) == bool(value)
    return edge, decision, delay, settled, kept


def first_change(time, wave, vdd, value, edge, name):
    """Edge to the wave's first crossing of vdd/2 towards value, or None; it must hold the other value at the edge.

    After PD rises, VDDP and the nets on it collapse, so the first crossing times the read."""
    if (np.interp(edge, time, wave) > vdd / 2) == bool(value):
        raise search.SimulationError(f"{name} already holds {value} at the last edge, so the read before did not load {1 - value}")
    crossing = search.crossing_time(time, wave, vdd / 2, falling=not value, after=edge)
    return None if crossing is None else crossing - edge


def simulate_reads(header, netlist, folder, stem, offsets, vdd):
    """Run one read path for each {value: PD offset or None}; returns {value: (decision, Q delay, settled, kept, PD hold)}."""
    values = sorted(offsets)
    cards = [pd_copy(number, value, offsets[value]) for number, value in enumerate(values)]
    initial = "\n".join(pd_initial(number, value) for number, value in enumerate(values))
    vectors = [name for number in range(len(values)) for name in pd_vectors(number)]
    waves = run_copies(header, netlist, folder, stem, PD_DECK, [READ_PATH], cards, vectors, PD_STOP, PD_PACING, initial)
    results = {}
    for number, value in enumerate(values):
        edge, decision, delay, settled, kept = read_result(waves, number, value, vdd)
        measured = None
        if offsets[value] is not None:
            measured = pin_change(waves, f"v(p{number}_pd)", vdd, True, edge) - edge
        results[value] = (decision, delay, settled, kept, measured)
    return results


def read_passes(result, reference, slowdown=SLOWDOWN):
    """The read decided and Q15 settled within slowdown of the read without PD, and the cell kept its data."""
    decision, delay, settled, kept, _ = result
    return (kept and settled and passes([decision], [reference[0]], slowdown)
            and passes([delay], [reference[1]], slowdown))


# Bench

def flop_searches(header, netlist, folder, vdd):
    print("simulating the control with every input settled long before the edge")
    references = simulate_flops(header, netlist, folder, "reference",
                                [Test(group, value, "reference") for group in PINS for value in (0, 1)], vdd)
    limits = {}
    for (group, value, _), (delays, _) in references.items():
        if any(delay is None for delay in delays):
            raise search.SimulationError(f"with {group.upper()} settled at {value} long before the edge, a flop did not take it")
        limits[(group, value)] = delays
        print(f"settled {group.upper()} for {value}: CLK-to-Q {max(delays) * 1e12:.1f} ps (slowest of {len(delays)} flops)")

    def judge(step, points):
        tests = [Test(group, value, kind, offset) for (group, value, kind), offset in points.items()]
        results = simulate_flops(header, netlist, folder, f"step{step}", tests, vdd)
        judged = {}
        for key, (delays, measured) in results.items():
            judged[key] = (passes(delays, limits[key[:2]]), measured)
        print(f"step {step} of {STEPS}: " + ", ".join(
            f"{kind} {group.upper()}{value} {round(points[(group, value, kind)] * 1e12):+d} {'pass' if passed else 'fail'}"
            for (group, value, kind), (passed, _) in judged.items()))
        return judged

    ranges = {(group, value, kind): RANGES[kind] for group in PINS for value in (0, 1) for kind in ("setup", "hold")}
    return bisect(judge, ranges)


def pd_search(header, netlist, folder, vdd):
    print("simulating the read path with PD low")
    reference = simulate_reads(header, netlist, folder, "pd_reference", {0: None, 1: None}, vdd)
    for value, (decision, delay, settled, kept, _) in reference.items():
        if decision is None or delay is None or not settled or not kept:
            raise search.SimulationError(f"with PD low the read path did not read {value} back")
        print(f"read {value} with PD low: CLK to QB15 {decision * 1e12:.1f} ps, to Q15 {delay * 1e12:.1f} ps")

    def judge(step, points):
        offsets = {value: offset for (_, value, _), offset in points.items()}
        results = simulate_reads(header, netlist, folder, f"pd_step{step}", offsets, vdd)
        judged = {("pd", value, "hold"): (read_passes(result, reference[value]), result[-1]) for value, result in results.items()}
        print(f"PD step {step} of {STEPS}: " + ", ".join(
            f"read {value} with PD at {points[key] * 1e9:.3f} ns {'pass' if passed else 'fail'}"
            for key, (passed, _) in judged.items() for value in [key[1]]))
        return judged

    return bisect(judge, {("pd", value, "hold"): RANGES["pd"] for value in (0, 1)})


def main():
    try:
        header, netlist, folder = search.bench_inputs()
        vdd = supply()
        flops, flop_errors = flop_searches(header, netlist, folder, vdd)
        reads, read_errors = pd_search(header, netlist, folder, vdd)
    except (search.SimulationError, WaveError, ValueError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 1

    # figures at the pins, from the passing end of each search
    for (group, value, kind), (good, bad, measured) in sorted(flops.items()):
        print(f"{kind} of {group.upper()} for {value}: passes {good * 1e12:+.1f} ps, fails {bad * 1e12:+.1f} ps (sources); "
              f"{measured * 1e12:+.1f} ps at the pins")
        print(f"{kind}_{group}{value}_ps = {measured * 1e12:.1f}")
    for kind in ("setup", "hold"):
        found = [measured for (_, _, found_kind), (_, _, measured) in flops.items() if found_kind == kind]
        if len(found) == len(PINS) * 2:
            print(f"{kind}_ps = {max(found) * 1e12:.1f}")
    for (_, value, _), (good, bad, measured) in sorted(reads.items()):
        print(f"PD after a read of {value}: passes {good * 1e9:.4f} ns, fails {bad * 1e9:.4f} ns (source); "
              f"{measured * 1e9:.4f} ns at the pins")
        print(f"pd_hold{value}_ns = {measured * 1e9:.4f}")
    if len(reads) == 2:
        print(f"pd_hold_ns = {max(measured for _, _, measured in reads.values()) * 1e9:.4f}")

    errors = {**flop_errors, **read_errors}
    for (group, value, kind), message in sorted(errors.items()):
        print(f"setup_hold: {kind} of {group.upper()} for {value}: {message}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
