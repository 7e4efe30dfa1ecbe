"""Model bench.

Simulates the model's block benches at the run's corner, writes the model's
parameter file, runs the model in Icarus on the access bench's reads, and
simulates the transistor access on the read path that it is compared with.
Prints tacc_error_pct for the row model_access_agreement.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model_sim, search, strip
from .search import SimulationError, crossing_time
from .waves import WaveError, supply

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
ACCESS_SEQUENCE = ROOT / "benches" / "sequences" / "access.seq"
PARAMETER_FILE = "zam_sram16x16.params"

# output load of the access bench, and the two loads the output driver is timed into
LOAD_FF = 10.0
LIGHT_FF, HEAVY_FF = 10.0, 30.0
# supply step of the control block's second run, for the supply coefficient
SUPPLY_STEP = 0.1
# the control block's read edge, and the column bench's edges, a period apart
CONTROL_EDGE = 30e-9
PERIOD = 20e-9
COLUMN_FIRST_EDGE = 10e-9
# the column bench's second SAE comes this many times later after the wordline
LATE_FACTOR = 2.0
# the read path's two timed reads and the levels its reads leave on Q
PATH_READS = {"rise": 70e-9, "fall": 110e-9}
PATH_LEVELS = {45e-9: 0, 85e-9: 1, 119e-9: 0}


class ModelBenchError(Exception):
    pass


def fields(header, netlist, vsupply=None):
    values = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "ROOT": ROOT}
    if vsupply is not None:
        values["VSUPPLY"] = f"{vsupply:.6g}"
    return values


def simulate(deck, values, folder, stem):
    """Run a bench template with its fields, and return its waves by lower-case name."""
    values = dict(values, WAVES=f"{stem}.txt")
    search.run_ngspice(search.fill_template(DECKS / deck, values), folder, stem)
    return search.read_wrdata(Path(folder) / f"{stem}.txt")


def crossing(waves, name, level, falling, after, before=math.inf, what=None):
    moment = crossing_time(waves["time"], waves[name], level, falling, after)
    if moment is None or moment > before:
        direction = "fall" if falling else "rise"
        raise ModelBenchError(f"{what or name} does not {direction} through {level:.3g} V between "
                              f"{after * 1e9:.3f} and {min(before, waves['time'][-1]) * 1e9:.3f} ns")
    return moment


def edge_time(waves, name, vsupply, falling, after, before=math.inf):
    """10-90% time of an edge that passes vdd/2 after a time, over the edge's own swing.

    The swing runs from the level 2 ns before the edge to the extreme that the
    wave reaches before it crosses vdd/2 back: a wordline that SAE ends before
    it reaches VDD has its edge timed to its peak.
    """
    time, values = np.asarray(waves["time"], float), np.asarray(waves[name], float)
    middle = crossing(waves, name, vsupply / 2, falling, after, before)
    back = crossing_time(time, values, vsupply / 2, not falling, middle)
    end = min(back if back is not None else time[-1], before)
    start_level = float(np.interp(middle - 2e-9, time, values))
    reached = values[(time >= middle) & (time <= end)]
    end_level = float(reached.min() if falling else reached.max()) if reached.size else start_level
    first, last = (start_level + share * (end_level - start_level) for share in (0.1, 0.9))
    start = crossing_time(time, values, first, falling, middle - 2e-9)
    stop = crossing_time(time, values, last, falling, middle)
    if start is None or stop is None or not start <= middle <= stop:
        raise ModelBenchError(f"{name}'s edge at {middle * 1e9:.3f} ns does not pass 10% and 90% of its swing")
    return stop - start


# Block benches

def control_timing(header, netlist, folder, vsupply, stem):
    """CLK to the wordline, SAE and PCHB edges of a read, and the wordline's and SAE's rise times."""
    initial = strip.initial_cards("xcore.xstrip", {strip.FARTHEST_ROW: 0}, 1, "{vsupply}")
    waves = simulate("control.sp", dict(fields(header, netlist, vsupply), INITIAL=initial), folder, stem)
    half = vsupply / 2
    edge = crossing(waves, "v(clk)", half, False, CONTROL_EDGE - 1e-9, CONTROL_EDGE + 1e-9)
    end = edge + PERIOD / 2
    timing = {
        "wordline_rise": crossing(waves, "v(xcore.wl15)", half, False, edge, end),
        "enable_rise": crossing(waves, "v(sae)", half, False, edge, end),
        "precharge_off": crossing(waves, "v(pchb)", half, False, edge, end),
    }
    timing["wordline_fall"] = crossing(waves, "v(xcore.wl15)", half, True, timing["wordline_rise"], end)
    timing["enable_fall"] = crossing(waves, "v(sae)", half, True, timing["enable_rise"], end)
    timing["precharge_on"] = crossing(waves, "v(pchb)", half, True, timing["precharge_off"], end)
    timing = {name: moment - edge for name, moment in timing.items()}
    timing["wordline_edge"] = edge_time(waves, "v(xcore.wl15)", vsupply, False, edge, end)
    timing["enable_edge"] = edge_time(waves, "v(sae)", vsupply, False, edge, end)
    timing["precharge_edge"] = edge_time(waves, "v(pchb)", vsupply, False, edge, end)
    if not timing["wordline_rise"] < timing["enable_rise"] < timing["enable_fall"]:
        raise ModelBenchError("the control block's SAE does not rise after the wordline")
    return timing


def ramp(points, middle, edge, start_level, end_level):
    """PWL points of a linear edge centred on a time, with a 10-90% time."""
    full = edge / 0.8
    points += [(middle - full / 2, start_level), (middle + full / 2, end_level)]


def column_reads(header, netlist, folder, vsupply, control, stem):
    """The column bench's reads: (row, data, SAE delay) in order, each inverting the output of the one before."""
    nominal = control["enable_rise"] - control["wordline_rise"]
    late = LATE_FACTOR * nominal
    reads = [(14, 1, nominal), (15, 0, nominal), (14, 1, nominal), (15, 0, late), (14, 1, late)]
    sources = {"pchb": [], "wl14": [], "wl15": [], "sae": []}
    high = "{vsupply}"
    for number, (row, _, delay) in enumerate(reads):
        edge = COLUMN_FIRST_EDGE + number * PERIOD
        shift = delay - nominal
        ramp(sources["pchb"], edge + control["precharge_off"], control["precharge_edge"], 0, high)
        ramp(sources["pchb"], edge + control["precharge_on"] + shift, control["precharge_edge"], high, 0)
        ramp(sources[f"wl{row}"], edge + control["wordline_rise"], control["wordline_edge"], 0, high)
        ramp(sources[f"wl{row}"], edge + control["wordline_fall"] + shift, control["wordline_edge"], high, 0)
        ramp(sources["sae"], edge + control["wordline_rise"] + delay, control["enable_edge"], 0, high)
        ramp(sources["sae"], edge + control["enable_fall"] + shift, control["enable_edge"], high, 0)
    lines = [f"v{name} {name}_src 0 pwl(0 0 " + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points) + ")"
             for name, points in sources.items()]
    initial = strip.initial_cards("xstrip", {strip.FARTHEST_ROW: 0, strip.FARTHEST_ROW - 1: 1}, 1, high)
    stop = COLUMN_FIRST_EDGE + len(reads) * PERIOD
    values = dict(fields(header, netlist, vsupply), SOURCES="\n".join(lines), INITIAL=initial,
                  STEP="5p", STOP=f"{stop * 1e9:g}n", MAXSTEP="20p")
    waves = simulate("column.sp", values, folder, stem)
    half = vsupply / 2
    results = []
    for number, (row, data, delay) in enumerate(reads):
        edge = COLUMN_FIRST_EDGE + number * PERIOD
        wordline = edge + control["wordline_rise"]
        enable = crossing(waves, "v(sae)", half, False, edge, edge + PERIOD, f"SAE of read {number + 1}")
        split = abs(np.interp(enable, waves["time"], waves["v(bl15)"]) - np.interp(enable, waves["time"], waves["v(blb15)"]))
        # the slice's QB falls on a read of 1 and sets Q; its Q falls on a read of 0 and clears it
        pulse = "v(setb15)" if data == 1 else "v(clearb15)"
        output = crossing(waves, pulse, half, True, enable, edge + PERIOD, f"{pulse} of read {number + 1} (row {row})")
        settled = np.interp(edge + 0.75 * PERIOD, waves["time"], waves["v(q15)"])
        if (settled > half) != (data == 1):
            raise ModelBenchError(f"read {number + 1} of row {row} left Q at {settled:.3f} V, the wrong value for a {data}")
        results.append({"row": row, "data": data, "delay": delay, "wordline_to_enable": enable - wordline,
                        "split": split, "sense": output - enable,
                        "output_edge": edge_time(waves, pulse, vsupply, True, enable, edge + PERIOD)})
    # the first read only sets the output driver
    return results[1:]


def output_timing(header, netlist, folder, vsupply, edge, stem):
    """Output driver delay into the two loads, as (base, seconds per fF) for Q rising and for Q falling."""
    full = edge / 0.8
    values = dict(fields(header, netlist, vsupply), LIGHT=f"{LIGHT_FF:g}f", HEAVY=f"{HEAVY_FF:g}f")
    # each pulse falls at its time, centred on it, and rises 4 ns later
    for name, middle in (("SETB", 12e-9), ("CLEARB", 22e-9)):
        for field, moment in (("FALL", middle - full / 2), ("LOW", middle + full / 2), ("RISE", middle + 4e-9 - full / 2),
                              ("HIGH", middle + 4e-9 + full / 2)):
            values[f"{name}_{field}"] = f"{moment * 1e9:.4f}n"
    waves = simulate("output.sp", values, folder, stem)
    half = vsupply / 2
    fits = {}
    # SETB falling drives Q high, and CLEARB falling drives Q low
    for direction, start, pulse in (("rise", 7e-9, "v(setb)"), ("fall", 17e-9, "v(clearb)")):
        driven = crossing(waves, pulse, half, True, start, start + 10e-9)
        delays = {load: crossing(waves, name, half, direction == "fall", driven, start + 10e-9) - driven
                  for load, name in ((LIGHT_FF, "v(qlight)"), (HEAVY_FF, "v(qheavy)"))}
        slope = (delays[HEAVY_FF] - delays[LIGHT_FF]) / (HEAVY_FF - LIGHT_FF)
        if slope <= 0:
            raise ModelBenchError(f"the output driver's Q {direction} is no slower into {HEAVY_FF:g} fF than into {LIGHT_FF:g} fF")
        fits[direction] = (delays[LIGHT_FF] - slope * LIGHT_FF, slope)
    return fits


def hold_release(header, netlist, folder, vsupply, stem):
    """PD falling to HOLD falling."""
    waves = simulate("header.sp", fields(header, netlist, vsupply), folder, stem)
    half = vsupply / 2
    fall = crossing(waves, "v(pd)", half, True, 1e-9)
    return crossing(waves, "v(hold)", half, True, fall) - fall


# Parameters

def sense_fit(reads):
    """sense_base and sense_tau from the reads at the two SAE delays: sense = base + tau * ln(1 V / split)."""
    points = sorted((math.log(1.0 / read["split"]), read["sense"]) for read in reads)
    if len(points) != 2:
        raise ModelBenchError(f"{len(points)} reads to fit the sense delay where two are needed")
    (x_late, t_late), (x_early, t_early) = points
    if not x_late < x_early:
        raise ModelBenchError("the later SAE did not give a larger split")
    tau = (t_early - t_late) / (x_early - x_late)
    return t_early - tau * x_early, tau


def parameters(header, netlist, folder, vdd):
    """The model's parameters at this corner, in the model file's units."""
    print(f"control block at {vdd:g} V")
    control = control_timing(header, netlist, folder, vdd, "control")
    print(f"control block at {vdd + SUPPLY_STEP:g} V")
    raised = control_timing(header, netlist, folder, vdd + SUPPLY_STEP, "control_raised")
    for name, value in control.items():
        print(f"control {name}: {value * 1e9:.4f} ns (raised supply {raised[name] * 1e9:.4f} ns)")

    print("column and slice block")
    reads = column_reads(header, netlist, folder, vdd, control, "column")
    for read in reads:
        print(f"column row {read['row']} data {read['data']}: SAE {read['wordline_to_enable'] * 1e9:.4f} ns after the "
              f"wordline, split {read['split'] * 1e3:.1f} mV, SAE to {'QB' if read['data'] else 'Q'} "
              f"{read['sense'] * 1e9:.4f} ns")
    print("output driver")
    output_edge = max(read["output_edge"] for read in reads)
    outputs = output_timing(header, netlist, folder, vdd, output_edge, "output")
    for direction, (out_base, out_slope) in outputs.items():
        print(f"output Q {direction}: {out_base * 1e9:.4f} ns + {out_slope * 1e12:.3f} ps/fF")

    # The model has one delay for both data values: the slower read of the
    # nominal SAE, amplifier and output driver together, is the one it takes.
    nominal = min(read["delay"] for read in reads)
    def total(data):
        read = next(read for read in reads if read["data"] == data and read["delay"] == nominal)
        base, slope = outputs["fall" if data == 0 else "rise"]
        return read["sense"] + base + slope * LOAD_FF
    data = max((0, 1), key=total)
    print(f"the slower read is of a {data}, Q {'falling' if data == 0 else 'rising'}")
    chosen = [read for read in reads if read["data"] == data]
    rate = next(read["split"] / read["wordline_to_enable"] for read in chosen if read["delay"] == nominal)
    base, tau = sense_fit(chosen)
    out_base, out_slope = outputs["fall" if data == 0 else "rise"]
    print("header")
    release = hold_release(header, netlist, folder, vdd, "header")

    clock_to_enable = control["enable_rise"]
    supply_per_v = (raised["enable_rise"] / clock_to_enable - 1) / SUPPLY_STEP
    return {
        "vdd_v": vdd,
        "clk_to_wl_ns": control["wordline_rise"] * 1e9,
        "wl_to_sae_ns": (control["enable_rise"] - control["wordline_rise"]) * 1e9,
        "bitline_rate_mv_per_ns": rate * 1e3 / 1e9,
        "sense_base_ns": base * 1e9,
        "sense_tau_ns": tau * 1e9,
        "out_base_ns": out_base * 1e9,
        "out_ns_per_ff": out_slope * 1e9,
        "hold_release_ns": release * 1e9,
        "supply_per_v": supply_per_v,
    }


def write_parameters(path, values, corner):
    lines = [f"# Model parameters of zam_sram16x16, written by zamsense.model from its block benches", f"# {corner}"]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# Transistor access

def pace_source():
    """Breakpoints every 250 ps for 16 ns from time zero, and every 50 ps for 3 ns after each edge from 30 ns."""
    times = {round(step * 0.25, 4) for step in range(65)}
    for edge in (30, 50, 70, 90, 110):
        times |= {round(edge + step * 0.05, 4) for step in range(61)}
    points = " ".join(f"{time:g}n 0" for time in sorted(times))
    return f"vpace pace 0 pwl({points})"


def transistor_access(header, netlist, folder, vdd):
    """CLK to Q15 on the read path, rising and falling."""
    initial = strip.initial_cards("xdut.xcore.xstrip", {strip.FARTHEST_ROW: 0}, 1)
    values = dict(fields(header, netlist), INITIAL=initial, PACE=pace_source())
    waves = simulate("readpath_access.sp", values, folder, "readpath")
    half = vdd / 2
    for moment, level in PATH_LEVELS.items():
        value = np.interp(moment, waves["time"], waves["v(q15)"])
        if (value > half) != bool(level):
            raise ModelBenchError(f"the read path's Q15 is {value:.3f} V at {moment * 1e9:g} ns where it should read {level}")
    times = {}
    for direction, start in PATH_READS.items():
        edge = crossing(waves, "v(clk)", half, False, start - 1e-9, start + 1e-9)
        times[direction] = crossing(waves, "v(q15)", half, direction == "fall", edge, edge + PERIOD / 2) - edge
    return times


def main():
    try:
        header, netlist, folder = search.bench_inputs()
        vdd = supply()
        corner = " ".join(f"{name.lower()} {os.environ.get(f'SIGNOFF_{name}', '?')}" for name in ("CORNER", "PROCESS", "VDD", "TEMP"))

        values = parameters(header, netlist, folder, vdd)
        path = folder / PARAMETER_FILE
        write_parameters(path, values, corner)
        print(f"wrote {path}")
        for name, value in values.items():
            print(f"parameter {name} = {value:.6g}")

        print("transistor access on the read path")
        path_times = transistor_access(header, netlist, folder, vdd)
        for direction, seconds in path_times.items():
            print(f"read path Q15 {direction}: {seconds * 1e9:.4f} ns after CLK")

        print("model in Icarus on the access bench's reads")
        model = model_sim.run_access(path, ACCESS_SEQUENCE, folder / "icarus", load_ff=LOAD_FF)
    except (SimulationError, ModelBenchError, WaveError, model_sim.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    transistor = max(path_times.values()) * 1e9
    print(f"model_tacc_ns = {model['tacc_ns']:.4f}")
    print(f"path_tacc_ns = {transistor:.4f}")
    print(f"tacc_error_pct = {abs(model['tacc_ns'] - transistor) / transistor * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
