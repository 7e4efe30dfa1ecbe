"""BTI duty factors of the sense amplifier."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import aging, search, strip, workload as workloads

CYCLE_DECK = search.BENCHES / "cycle.sp"
# cycle kind -> the cycle deck's column instance and the data read in its measured cycle
CYCLES = {"read0": ("xread0", 0), "read1": ("xread1", 1), "idle": ("xidle", None)}
# reads of each value with an input offset against the data
WORST = {"worst0": ("xworst0", 0), "worst1": ("xworst1", 1)}
# the cycle deck's nets at the amplifier's ports, in port order; None is ground
PORT_NETS = ("{instance}.blsa", "{instance}.blbsa", "{instance}.sae", "{instance}.q", "{instance}.qb", "{instance}.vddp", None)
# the read path's wordline of the farthest cell and its precharge, in the cycle deck
WORDLINE = "{instance}.xcore.wl15"
PRECHARGE = "{instance}.pchb"
# the output driver's Q, which keeps the data read; the amplifier's Q and QB fall with SAE
OUTPUT = "{instance}.qout"
# cells that the cycle deck instantiates, and the levels above them
CELLS = ("zam_sa", "zam_precharge", "zam_wdrv", "zam_bitcell", "zam_dout", "zam_header", "zam_rowdec", "zam_wldrv",
         "zam_replica")
# the drawn strip and replica column, which the command reads when run outside signoff: their extractions
# (signoff extract signoff/zamsense.toml zam_strip4 zam_replica_column), whose node names the cycle deck uses
STRIP_EXTRACTIONS = (search.ROOT / "build" / "extracted" / "zam_strip4.spice",
                     search.ROOT / "build" / "extracted" / "zam_replica_column.spice")
LEVELS = (search.ROOT / "spice" / "zam_readpath.spice",)
# The measured cycle starts at the second clock edge, one and a half periods in.
MEASURED_START = 1.5
# time step limit of the cycle runs
MAX_STEP = "20p"


def stress_fraction(time, gate, drain, source, kind, vdd, start, stop):
    """Fraction of [start, stop] with V_GS >= vdd/2 (nmos) or V_SG >= vdd/2 (pmos).

    The source is the lower diffusion terminal of an NMOS and the higher one of a PMOS, so a device drawn
    with drain and source exchanged reads the same. Waveforms are taken as linear between samples."""
    time = np.asarray(time, float)
    gate, drain, source = (np.broadcast_to(np.asarray(wave, float), time.shape) for wave in (gate, drain, source))
    if kind == "nmos":
        stress = gate - np.minimum(drain, source) - vdd / 2
    elif kind == "pmos":
        stress = np.maximum(drain, source) - gate - vdd / 2
    else:
        raise ValueError(f"unknown device type {kind!r}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the waveform, {time[0]:g} to {time[-1]:g} s")
    # window with its ends interpolated
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, stress)], stress[inside], [np.interp(stop, time, stress)]))
    # stressed part of each linear segment
    before, after, width = levels[:-1], levels[1:], np.diff(times)
    share = np.where(before >= 0, 1.0, 0.0) * (after >= 0)
    crossing = (before >= 0) != (after >= 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(before >= 0, before / (before - after), after / (after - before))
    share = np.where(crossing, part, share)
    return float(np.sum(share * width) / (stop - start))


def weighted_duty(fractions, shares):
    """The workload-weighted duty factor from each cycle kind's stressed fraction."""
    if missing := [kind for kind, share in shares.items() if share > 0 and kind not in fractions]:
        raise ValueError(f"no stressed fraction for cycle kind {', '.join(missing)}")
    return float(sum(share * fractions[kind] for kind, share in shares.items() if share > 0))


def _vector(instance, subckt, net):
    """The cycle deck's vector name of an amplifier net, or None for ground."""
    ports = [port.lower() for port in subckt.ports]
    if len(ports) != len(PORT_NETS):
        raise aging.NetlistError(f".subckt {subckt.name} has {len(ports)} ports, not the {len(PORT_NETS)} of zam_sa")
    if net.lower() in ports:
        mapped = PORT_NETS[ports.index(net.lower())]
        return None if mapped is None else mapped.format(instance=instance)
    if net == "0":
        return None
    return f"{instance}.xsa.{net.lower()}"


def _instance_card(instance, data, offset=None):
    """The cycle deck's instance card of one read path; with an offset, it is held against the data read."""
    card = f"{instance.upper()} vdd 0 zam_aging_cycle read={int(data is not None)}"
    if offset is not None:
        # The offset raises the bitline that falls, which shrinks the differential that the amplifier sees.
        card += f" {'offsetbl' if data == 0 else 'offsetblb'}={offset:.6g}"
    return card


def _initial_state(workload, instance, data):
    """The .ic cards of one read path: stored data and the output driver's state before the measured cycle."""
    usual = workload.dominant_read()
    level = {0: "0", 1: "{vdd}"}
    measured = usual if data is None else data
    kept = f".ic v({OUTPUT.format(instance=instance)})={level[usual]} v({instance}.xdout.qk)={level[1 - usual]}"
    return kept + "\n" + strip.initial_cards(f"{instance}.xcore.xstrip", {strip.FARTHEST_ROW: measured}, 1 - measured)


def simulate_cycles(header, netlist, folder, workload, sa_cell="zam_sa", includes=(), stem="cycles", offset=None,
                    kinds=None):
    """Run one cycle deck for each read path; return {instance: waveforms by vector name} and the amplifier's subcircuit.

    Each read path is its own run, so that each takes its own time steps and the runs stay small. kinds names
    the cycle kinds of CYCLES and WORST to run (default: CYCLES, and WORST too with an offset in volts, under
    which the WORST paths read 0 and 1 with that input offset against the data)."""
    subckt = aging.read_subckt(includes[-1] if includes else netlist, sa_cell)
    if kinds is None:
        kinds = list(CYCLES) + list(WORST) * (offset is not None)
    paths = {kind: CYCLES.get(kind) or WORST[kind] for kind in kinds}
    period = workload.period_ns * 1e-9
    runs = {}
    for kind, (instance, data) in paths.items():
        vectors = ["v(vdd)"]
        for net in subckt.nets():
            if (name := _vector(instance, subckt, net)) and f"v({name})" not in vectors:
                vectors.append(f"v({name})")
        vectors += [f"v({name.format(instance=instance)})" for name in (WORDLINE, PRECHARGE, OUTPUT)]
        waves_path = Path(folder) / f"{stem}_{kind}.txt"
        print(f"cycle run {stem}_{kind}")
        deck = search.fill_template(CYCLE_DECK, {
            "HEADER": search.require_file(header, "header").resolve(),
            "NETLIST": search.require_file(netlist, "netlist").resolve(),
            "COLUMN": search.require_file(search.COLUMN, "column deck"),
            "INCLUDES": "\n".join(f'.include "{search.require_file(path, "netlist").resolve()}"' for path in (*LEVELS, *includes)),
            "SA": sa_cell, "PERIOD": f"{period:.6g}", "STOP": f"{(MEASURED_START + 1) * period:.6g}", "MAXSTEP": MAX_STEP,
            "INSTANCES": _instance_card(instance, data, offset if kind in WORST else None),
            "INITIAL": _initial_state(workload, instance, data), "WAVES": waves_path.name,
            "VECTORS": " ".join(vectors)})
        waves_path.unlink(missing_ok=True)
        search.run_ngspice(deck, folder, f"{stem}_{kind}")
        waves = search.read_wrdata(waves_path)
        if lost := [name for name in ["time", *vectors] if name not in waves]:
            raise search.SimulationError(f"{waves_path} lacks {', '.join(lost)}")
        runs[instance] = waves
    return runs, subckt


def supply(waves):
    vdd = float(np.median(waves["v(vdd)"]))
    if not vdd > 0:
        raise search.SimulationError(f"the supply in the waveforms is {vdd:g} V")
    return vdd


def wave(waves, instance, subckt, net):
    name = _vector(instance, subckt, net)
    return np.zeros_like(waves["time"]) if name is None else waves[f"v({name})"]


def _run(runs, instance):
    """One read path's waveforms, with its supply and time axis."""
    if instance not in runs:
        raise search.SimulationError(f"no cycle run of {instance}")
    waves = runs[instance]
    return waves, supply(waves), waves["time"]


def cycle_fractions(runs, subckt, period):
    """Stressed fraction of each device in each cycle kind's measured cycle: {device: {kind: fraction}}."""
    fractions = {device.name: {} for device in subckt.devices}
    for kind, (instance, _) in CYCLES.items():
        waves, vdd, time = _run(runs, instance)
        for device in subckt.devices:
            fractions[device.name][kind] = stress_fraction(
                time, *(wave(waves, instance, subckt, net) for net in (device.gate, device.drain, device.source)),
                device.kind, vdd, MEASURED_START * period, (MEASURED_START + 1) * period)
    return fractions


def read_delays(runs, subckt, period):
    """Sense delay of the measured read of each data value: {0: seconds, 1: seconds}."""
    delays = {}
    for instance, data in CYCLES.values():
        if data is None:
            continue
        waves, vdd, time = _run(runs, instance)
        try:
            enable, outn, outp = (wave(waves, instance, subckt, net) for net in (subckt.ports[2], "outn", "outp"))
        except KeyError as error:
            raise search.SimulationError(f"the waveforms lack {error}; the amplifier needs inner nets outn and outp") from None
        delays[data] = search.sense_delay(time, enable, outn, outp, vdd, data, after=MEASURED_START * period)
    return delays


def enable_timing(runs, subckt, period):
    """SAE's rise after the wordline's and its width in each measured read: {data: (delay, width)} in seconds."""
    timing = {}
    for instance, data in CYCLES.values():
        if data is None:
            continue
        waves, vdd, time = _run(runs, instance)
        wordline = waves.get(f"v({WORDLINE.format(instance=instance)})")
        if wordline is None:
            raise search.SimulationError(f"the waveforms lack the wordline of {instance}")
        enable = wave(waves, instance, subckt, subckt.ports[2])
        start = MEASURED_START * period
        rise = search.crossing_time(time, wordline, vdd / 2, falling=False, after=start)
        enable_rise = search.crossing_time(time, enable, vdd / 2, falling=False, after=start)
        enable_fall = search.crossing_time(time, enable, vdd / 2, falling=True, after=enable_rise or start)
        if None in (rise, enable_rise, enable_fall):
            raise search.SimulationError(f"reading {data}: the wordline or SAE did not switch in the measured cycle")
        timing[data] = (enable_rise - rise, enable_fall - enable_rise)
    return timing


def worst_reads(runs, subckt, period):
    """Reads against the offset: {data: (SAE to decision, SAE to precharge, read correctly)} in seconds."""
    start = MEASURED_START * period
    results = {}
    for instance, data in WORST.values():
        waves, vdd, time = _run(runs, instance)
        try:
            enable, outn, outp = (wave(waves, instance, subckt, net) for net in (subckt.ports[2], "outn", "outp"))
            precharge = waves[f"v({PRECHARGE.format(instance=instance)})"]
            output = waves[f"v({OUTPUT.format(instance=instance)})"]
        except KeyError as error:
            raise search.SimulationError(f"the waveforms lack {error}") from None
        enable_rise = search.crossing_time(time, enable, vdd / 2, falling=False, after=start)
        if enable_rise is None:
            raise search.SimulationError(f"reading {data} against the offset: SAE never rises")
        restart = search.crossing_time(time, precharge, vdd / 2, falling=True, after=enable_rise)
        if restart is None:
            raise search.SimulationError(f"reading {data} against the offset: the precharge never returns")
        try:
            decision = search.sense_delay(time, enable, outn, outp, vdd, data, after=start)
        except search.SimulationError as error:
            print(f"reading {data} against the offset: {error}")
            decision = None
        stored = float(np.interp(time[-1], time, output)) > vdd / 2
        correct = decision is not None and decision < restart - enable_rise and stored == bool(data)
        results[data] = (decision, restart - enable_rise, correct)
    return results


def measure(header, netlist, folder, workload, sa_cell="zam_sa"):
    """Duty factors {device: (type, duty)}, per-kind fractions, and the fresh read delays."""
    runs, subckt = simulate_cycles(header, netlist, folder, workload, sa_cell)
    period = workload.period_ns * 1e-9
    fractions = cycle_fractions(runs, subckt, period)
    duties = {device.name: (device.kind, weighted_duty(fractions[device.name], workload.shares)) for device in subckt.devices}
    return duties, fractions, read_delays(runs, subckt, period), enable_timing(runs, subckt, period)


def write_duty(path, duties, note=""):
    lines = ["# BTI duty factors of the sense amplifier",
             "# One device a line: instance name, type (nmos or pmos), duty factor from 0 to 1,",
             "# the workload-weighted fraction of time with V_GS >= VDD/2 (nmos) or V_SG >= VDD/2 (pmos)."]
    lines += [f"# {note}"] * bool(note)
    lines += [f"{name} {kind} {duty:.4f}" for name, (kind, duty) in duties.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the sense amplifier's BTI duty factors outside signoff.")
    parser.add_argument("--netlist", nargs="+", default=[str(search.ROOT / "build" / "cells" / f"{cell}.spice") for cell in CELLS]
                        + [str(path) for path in STRIP_EXTRACTIONS],
                        help="files that hold the cells " + ", ".join(CELLS))
    parser.add_argument("--workload", default=str(workloads.DEFAULT))
    parser.add_argument("--process", default="ss")
    parser.add_argument("--temp", type=float, default=-20.0)
    parser.add_argument("--vdd", type=float, default=1.62)
    parser.add_argument("--folder", default="/tmp/aging_work/duty")
    parser.add_argument("--out", default=None, help="duty-factor file; default FOLDER/zam_sa.duty")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        load = workloads.read_workload(arguments.workload)
        header = search.standalone_header(folder, arguments.process, arguments.temp, arguments.vdd)
        kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        netlist = search.join_netlists([*arguments.netlist, kit_cells], folder / "cells.spice")
        print(f"simulating cycles at {arguments.process}, {arguments.vdd:g} V, {arguments.temp:g} C")
        duties, _, _, _ = measure(header, netlist, folder, load)
    except (workloads.WorkloadError, aging.NetlistError, search.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out or folder / "zam_sa.duty")
    write_duty(out, duties, f"{arguments.process}, {arguments.vdd:g} V, {arguments.temp:g} C")
    for name, (kind, duty) in duties.items():
        print(f"duty {name} {kind} {duty:.4f}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
