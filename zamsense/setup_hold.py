"""Setup and hold of the macro's inputs."""

import dataclasses
import sys

import numpy as np

from . import search, strip
from .waves import WaveError, supply

DECKS = search.ROOT / "benches" / "timing"
INPUT_DECK = DECKS / "setup_hold.sp"
PD_DECK = DECKS / "pd_hold.sp"
CONTROL = search.ROOT / "spice" / "zam_ctrl.spice"
READ_PATH = search.ROOT / "spice" / "zam_readpath.spice"

# bisection steps of every search, and the allowed rise of a delay over the settled input's
STEPS = 8
SLOWDOWN = 1.1
# how far a net that must stay idle may move, in volts
QUIET = 0.1

# source timing in seconds
# Each source ramps over RAMP around its change time. The input runs load the
# other value at FIRST, and measure at SECOND; the reference and the hold runs
# settle the measured value at SETTLE, while CLK is high, so that the latches
# take it as CLK falls.
RAMP = 100e-12
FIRST, SETTLE, SECOND = 20e-9, 22e-9, 30e-9
HIGH_TIME = 5e-9
INPUT_STOP = 34e-9
MAX_STEP = "0.5n"
# breakpoints as (start, stop, spacing): across the VDDP ramp and about each edge
INPUT_PACING = [(0.0, 16e-9, 250e-12), (FIRST - 0.2e-9, FIRST + 2.5e-9, 20e-12), (SECOND - 0.7e-9, INPUT_STOP, 20e-12)]

# ranges as (passing end, failing end): the setup before SECOND, the hold after it
RANGES = {"setup": (1.5e-9, -0.5e-9), "hold": (1e-9, -1e-9), "pd": (4e-9, 0.0)}

# inputs: their pins in the copy, and the levels that the other pins hold so
# that the edge uses the group's value: an access for WE and A, a write for D
PINS = {"ce": ["ce"], "we": ["we"], "a": [f"a{bit}" for bit in range(4)], "d": [f"d{bit}" for bit in range(16)]}
FIXED = {"ce": {}, "we": {"ce": 1}, "a": {"ce": 1}, "d": {"ce": 1, "we": 1}}
# what each group's value must do after the edge, as (rule, net of the copy):
# pulse, the net moves to its active level and holds it; quiet, the net stays
# within QUIET of its idle level; held, the latch output keeps the value
# through the write enable's pulse. A moves all four bits, rows 0 and 15; CE,
# with A at 0, is judged at the wordline enable of row 0's group.
RULES = {("ce", 1): [("pulse", "xrowdec.wlen0")], ("ce", 0): [("quiet", "xrowdec.wlen0")],
         ("we", 1): [("pulse", "wden")], ("we", 0): [("pulse", "rwlb"), ("quiet", "wden")],
         ("a", 1): [("pulse", "wl15"), ("quiet", "wl0")], ("a", 0): [("pulse", "wl0"), ("quiet", "wl15")],
         **{("d", value): [("held", f"dq{bit}") for bit in range(16)] for value in (0, 1)}}
ACTIVE_LOW = {"rwlb"}
ENABLE = "wden"
CIRCUIT = "zam_timing_control"
# Each copy tests one group, value and kind; a run holds this many copies.
COPIES_PER_RUN = 4
ORDER = ["clk", "ce", "we", *PINS["a"], *PINS["d"]]

# read path runs: edges at 10 (idle), 30 (read), 50 (write) and 70 ns (read, then PD)
PERIOD = 20e-9
PD_EDGES = [10e-9, 30e-9, 50e-9, 70e-9]
PD_STOP = 75e-9
PD_PACING = [(0.0, 16e-9, 250e-12), (PD_EDGES[1], PD_EDGES[1] + 3e-9, 50e-12), (PD_EDGES[2], PD_EDGES[2] + 3e-9, 50e-12),
             (PD_EDGES[3] - 0.2e-9, PD_EDGES[3] + 3e-9, 20e-12)]
INPUT_DELAY = 2e-9
# the read path's drawn strip, and the storage nodes of its farthest cell (row 15 of column 15)
STRIP = "xcore.xstrip"
FARTHEST = f"{STRIP}.xr{strip.FARTHEST_ROW}c{strip.COLUMNS - 1}"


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


def window(time, wave, edge, stop):
    """The wave from edge to stop, with both ends interpolated."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not time[0] <= edge < stop <= time[-1]:
        raise search.SimulationError(f"the window {edge:g} to {stop:g} s is not inside the waveform")
    inside = (time > edge) & (time < stop)
    return (np.concatenate(([edge], time[inside], [stop])),
            np.concatenate(([np.interp(edge, time, wave)], wave[inside], [np.interp(stop, time, wave)])))


def pulse(time, wave, vdd, edge, stop, active_low=False):
    """(delay, width) of a net's first move to its active level after an edge, at vdd/2, or None if it never moves.

    The width runs to the net's return or to stop. The net must be idle at the edge, or the edge before did not
    leave it so."""
    time, wave = window(time, wave, edge, stop)
    if active_low:
        wave = vdd - wave
    half = vdd / 2
    if wave[0] > half:
        raise search.SimulationError("the net is already active at the edge, so the edge before did not end its pulse")
    start = search.crossing_time(time, wave, half, falling=False)
    if start is None:
        return None
    end = search.crossing_time(time, wave, half, falling=True, after=start)
    return start - edge, (stop if end is None else end) - start


def quiet_peak(time, wave, vdd, edge, stop, active_low=False):
    """How far a net moves from its idle level between an edge and stop, in volts."""
    _, wave = window(time, wave, edge, stop)
    return float(np.max(vdd - wave if active_low else wave))


def held(time, wave, vdd, value, start, stop):
    """Whether a net stays on value's side of vdd/2 from start to stop."""
    if value not in (0, 1):
        raise ValueError(f"a logic level is 0 or 1, not {value!r}")
    _, wave = window(time, wave, start, stop)
    return bool(np.all(wave > vdd / 2) if value else np.all(wave < vdd / 2))


def measure(waves, number, test, vdd, edge, stop):
    """The result of each of the test's rules in one copy: (delay, width) or None, a peak in volts, or a bool."""
    time, results = waves["time"], []
    for rule, net in RULES[(test.group, test.value)]:
        wave = waves[f"v(x{number}.{net})"]
        if rule == "pulse":
            results.append(pulse(time, wave, vdd, edge, stop, net in ACTIVE_LOW))
        elif rule == "quiet":
            results.append(quiet_peak(time, wave, vdd, edge, stop, net in ACTIVE_LOW))
        else:
            enable = pulse(time, waves[f"v(x{number}.{ENABLE})"], vdd, edge, stop)
            if enable is None:
                raise search.SimulationError(f"copy {number} has no write enable pulse after the edge")
            results.append(held(time, wave, vdd, test.value, edge + enable[0], edge + sum(enable)))
    return results


def rules_hold(test, results):
    """Every rule of the test holds, as it must with the input settled long before the edge."""
    for (rule, _), result in zip(RULES[(test.group, test.value)], results):
        if result is None or result is False or (rule == "quiet" and result > QUIET):
            return False
    return True


def within(delays, references, slowdown=SLOWDOWN):
    """Every delay was taken, and is at most slowdown times its settled delay."""
    if len(delays) != len(references):
        raise ValueError(f"{len(delays)} delays for {len(references)} references")
    return all(delay is not None and delay <= slowdown * reference for delay, reference in zip(delays, references))


def passes(test, results, references, slowdown=SLOWDOWN):
    """Every pulse comes at most slowdown later than with the input settled and lasts at least its settled width
    over slowdown, every quiet net stays within QUIET, and every held output keeps the value."""
    rules = RULES[(test.group, test.value)]
    if not len(results) == len(references) == len(rules):
        raise ValueError(f"{len(results)} results and {len(references)} references for {len(rules)} rules")
    for (rule, _), result, reference in zip(rules, results, references):
        if rule == "pulse":
            if result is None or not within([result[0]], [reference[0]], slowdown) or result[1] < reference[1] / slowdown:
                return False
        elif rule == "quiet":
            if result > QUIET:
                return False
        elif not result:
            return False
    return True


def describe(test, results):
    """One line of what the settled input did."""
    parts = []
    for (rule, net), result in zip(RULES[(test.group, test.value)], results):
        if rule == "pulse":
            parts.append(f"CLK to {net} {result[0] * 1e12:.1f} ps, {result[1] * 1e9:.3f} ns on")
        elif rule == "quiet":
            parts.append(f"{net} within {result * 1e3:.1f} mV")
    if test.group == "d":
        parts.append(f"DQ held through the write enable in {sum(bool(result) for result in results)} of {len(results)} bits")
    return ", ".join(parts)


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


# Input runs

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


def input_copy(number, test):
    """Cards of one copy of the control: its clock, the tested group's pins, the fixed pins, the others low."""
    levels = {"clk": (0, [(FIRST, 1), (FIRST + HIGH_TIME, 0), (SECOND, 1), (SECOND + HIGH_TIME, 0)])}
    for group, pins in PINS.items():
        for pin in pins:
            levels[pin] = group_levels(test) if group == test.group else (FIXED[test.group].get(pin, 0), [])
    cards = [f"* copy {number}: {test.kind} of {test.group.upper()} for {test.value}"]
    for pin in ORDER:
        cards += [f"V{number}_{pin} p{number}_{pin}_source 0 {pwl(*levels[pin])}",
                  f"R{number}_{pin} p{number}_{pin}_source p{number}_{pin} 500"]
    ports = " ".join(f"p{number}_{pin}" for pin in ORDER)
    cards.append(f"X{number} {ports} vdd 0 {CIRCUIT}")
    return "\n".join(cards)


def input_vectors(number, test):
    nets = [net for _, net in RULES[(test.group, test.value)]] + ([ENABLE] if test.group == "d" else [])
    return ([f"v(p{number}_clk)", f"v(x{number}.hold)"] + [f"v(p{number}_{pin})" for pin in PINS[test.group]]
            + [f"v(x{number}.{net})" for net in nets])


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
    """HOLD of a copy is low from start to stop, so its latches are out of reset."""
    time, hold = waves["time"], waves[f"v(x{number}.hold)"]
    inside = (time >= start) & (time <= stop)
    if np.interp(start, time, hold) > 0.1 * vdd or np.any(hold[inside] > 0.1 * vdd):
        raise search.SimulationError(f"HOLD of copy {number} is still high after {start * 1e9:g} ns, so its latches are held in reset")


def pin_change(waves, name, vdd, rising, after):
    moment = search.crossing_time(waves["time"], waves[name], vdd / 2, falling=not rising, after=after)
    if moment is None:
        raise search.SimulationError(f"{name} never {'rises' if rising else 'falls'} through vdd/2 after {after * 1e9:g} ns")
    return moment


def simulate_inputs(header, netlist, folder, stem, tests, vdd):
    """Run each test in a copy of the control; returns {key: (results of its rules, time measured at the pins)}.

    The time is the setup (CLK less the earliest pin's change) or the hold (the latest pin's change less CLK)."""
    results = {}
    for start in range(0, len(tests), COPIES_PER_RUN):
        part = tests[start:start + COPIES_PER_RUN]
        name = stem if len(tests) <= COPIES_PER_RUN else f"{stem}_{start // COPIES_PER_RUN + 1}"
        results |= judge_inputs(header, netlist, folder, name, part, vdd)
    return results


def judge_inputs(header, netlist, folder, stem, tests, vdd):
    cards = [input_copy(number, test) for number, test in enumerate(tests)]
    vectors = [name for number, test in enumerate(tests) for name in input_vectors(number, test)]
    waves = run_copies(header, netlist, folder, stem, INPUT_DECK, [CONTROL], cards, vectors, INPUT_STOP, INPUT_PACING)
    results = {}
    for number, test in enumerate(tests):
        check_released(waves, number, vdd, FIRST - 2e-9, INPUT_STOP)
        edge = pin_change(waves, f"v(p{number}_clk)", vdd, True, SETTLE + 1e-9)
        measured = None
        if test.kind != "reference":
            changes = [pin_change(waves, f"v(p{number}_{pin})", vdd, (test.kind == "setup") == bool(test.value), SETTLE + 1e-9)
                       for pin in PINS[test.group]]
            measured = edge - min(changes) if test.kind == "setup" else max(changes) - edge
        results[test.key] = (measure(waves, number, test, vdd, edge, INPUT_STOP), measured)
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
    """Every cell of the strip holds the other value, the farthest one included."""
    return strip.initial_cards(f"x{number}.{STRIP}", {}, 1 - value)


def pd_vectors(number):
    return [f"v(p{number}_clk)", f"v(p{number}_pd)", f"v(p{number}_q15)", f"v(x{number}.qb15)",
            f"v(x{number}.{FARTHEST}_q)", f"v(x{number}.{FARTHEST}_qb)"]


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
    cell = waves[f"v(x{number}.{FARTHEST}_q)"][-1] - waves[f"v(x{number}.{FARTHEST}_qb)"][-1]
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
    return (kept and settled and within([decision, delay], reference[:2], slowdown))


# Bench

def input_searches(header, netlist, folder, vdd):
    print("simulating the control with every input settled long before the edge")
    tests = [Test(group, value, "reference") for group in PINS for value in (0, 1)]
    references = simulate_inputs(header, netlist, folder, "reference", tests, vdd)
    for test in tests:
        results, _ = references[test.key]
        if not rules_hold(test, results):
            raise search.SimulationError(f"with {test.group.upper()} settled at {test.value} long before the edge, "
                                         f"the control did not use it: {results}")
        print(f"settled {test.group.upper()} for {test.value}: {describe(test, results)}")

    def judge(step, points):
        tests = [Test(group, value, kind, offset) for (group, value, kind), offset in points.items()]
        results = simulate_inputs(header, netlist, folder, f"step{step}", tests, vdd)
        judged = {test.key: (passes(test, results[test.key][0], references[(test.group, test.value, "reference")][0]),
                             results[test.key][1]) for test in tests}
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
        inputs, input_errors = input_searches(header, netlist, folder, vdd)
        reads, read_errors = pd_search(header, netlist, folder, vdd)
    except (search.SimulationError, WaveError, ValueError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 1

    # figures at the pins, from the passing end of each search
    for (group, value, kind), (good, bad, measured) in sorted(inputs.items()):
        print(f"{kind} of {group.upper()} for {value}: passes {good * 1e12:+.1f} ps, fails {bad * 1e12:+.1f} ps (sources); "
              f"{measured * 1e12:+.1f} ps at the pins")
        print(f"{kind}_{group}{value}_ps = {measured * 1e12:.1f}")
    for kind in ("setup", "hold"):
        found = [measured for (_, _, found_kind), (_, _, measured) in inputs.items() if found_kind == kind]
        if len(found) == len(PINS) * 2:
            print(f"{kind}_ps = {max(found) * 1e12:.1f}")
    for (_, value, _), (good, bad, measured) in sorted(reads.items()):
        print(f"PD after a read of {value}: passes {good * 1e9:.4f} ns, fails {bad * 1e9:.4f} ns (source); "
              f"{measured * 1e9:.4f} ns at the pins")
        print(f"pd_hold{value}_ns = {measured * 1e9:.4f}")
    if len(reads) == 2:
        print(f"pd_hold_ns = {max(measured for _, _, measured in reads.values()) * 1e9:.4f}")

    errors = {**input_errors, **read_errors}
    for (group, value, kind), message in sorted(errors.items()):
        print(f"setup_hold: {kind} of {group.upper()} for {value}: {message}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
