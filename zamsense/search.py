"""Offset search and sense delay."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "aging"
OFFSET_DECK = BENCHES / "offset.sp"
COLUMN_CAP_DECK = BENCHES / "column_cap.sp"
COLUMN = BENCHES / "column.sp"
ROWS = 16

# ngspice settings for runs outside signoff, as signoff writes them
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# Log lines that void a run. ngspice only warns of an initial condition on a
# missing node, and then starts the latch or bitcell at its metastable point.
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|unknown subckt|could not find|"
    r"ic on non-existent node|warning from checkvalid|no such vector",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """A simulation that failed, or whose output can't be read."""


def fill_template(path, fields):
    """The deck at path with each @NAME@ replaced by fields[NAME]."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"deck template {path} is missing")
    text = path.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    if left := sorted(set(re.findall(r"@([A-Z_]+)@", text))):
        raise SimulationError(f"deck template {path} has unfilled fields: {', '.join(left)}")
    return text


def run_ngspice(deck, folder, stem):
    """Run the deck text in folder as STEM.sp, and return its log. Raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    log_path.write_text(done.stdout)
    failure = FAILURES.search(done.stdout)
    line = done.stdout[failure.start():].split("\n", 1)[0].strip() if failure else ""
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}{': ' + line if line else ''}; see {log_path}")
    if failure:
        raise SimulationError(f"ngspice: {line}; see {log_path}")
    return done.stdout


def require_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{what} {path} is missing")
    return path


def standalone_header(folder, process="tt", temp=27.0, vdd=1.8):
    """A header like signoff's, for runs outside it: the kit's section, temperature and vdd."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    require_file(library, "model library")
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'* {process}, {vdd} V, {temp} C\n.lib "{library}" {process}\n.temp {temp}\n.param vdd={vdd}\n')
    return path


def join_netlists(paths, out):
    """One netlist file from several, for runs outside signoff."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(require_file(path, "netlist").read_text() + "\n" for path in paths))
    return out


def bench_inputs():
    """Header, netlist and run folder of a signoff command bench, from its environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header = require_file(os.environ["SIGNOFF_HEADER"], "header")
    netlist = require_file(os.environ["SIGNOFF_NETLIST"], "netlist")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


# Offset search

def checkerboard(prefix, card=".ic"):
    """Cards that set the column's cells to alternate data down the column."""
    values = []
    for row in range(ROWS):
        high, low = ("{vdd}", "0") if row % 2 else ("0", "{vdd}")
        cell = f"{prefix}.xstrip.xr{row}c3"
        values.append(f"v({cell}_q)={high} v({cell}_qb)={low}")
    return "\n".join(f"{card} {value}" for value in values)


def column_capacitance(header, netlist, folder, stem="column_cap"):
    """Capacitance of BL and BLB of the column at the precharged level, in farads."""
    deck = fill_template(COLUMN_CAP_DECK, {
        "HEADER": require_file(header, "header").resolve(), "NETLIST": require_file(netlist, "netlist").resolve(),
        "COLUMN": require_file(COLUMN, "column deck"), "INITIAL": checkerboard("xcol", ".nodeset")})
    log = run_ngspice(deck, folder, stem)
    values = {}
    for side in ("bl", "blb"):
        lines = re.findall(rf"(?m)^column_{side} .*$", log)
        if len(lines) != 1:
            raise SimulationError(f"the column run printed no capacitance of {side.upper()}")
        value, = _numbers(lines[0], 1)
        if not 1e-15 < value < 1e-12:
            raise SimulationError(f"the column's {side.upper()} capacitance {value:.3g} F is implausible")
        values[side] = value
    return values["bl"], values["blb"]


def find_offset(header, netlist, folder, sa_cell="zam_sa", includes=(), previous=0, range_volts=0.25, steps=11,
                stem="offset", column=None):
    """Input-referred offset in volts: BL - BLB at which the amplifier's decision flips.

    previous is the read before, which sets Q and QB at the start; the search runs in one ngspice run, so a mismatch
    sample holds for all its steps. column is the bitlines' capacitance (BL, BLB) in farads; by default it
    is simulated first."""
    header, netlist = require_file(header, "header"), require_file(netlist, "netlist")
    for path in includes:
        require_file(path, "netlist")
    if previous not in (0, 1):
        raise ValueError(f"previous output must be 0 or 1, not {previous!r}")
    bitline, bitline_bar = column or column_capacitance(header, netlist, folder, f"{stem}_column")
    high, low = "{vdd}", "0"
    deck = fill_template(OFFSET_DECK, {
        "HEADER": header.resolve(), "NETLIST": netlist.resolve(),
        "INCLUDES": "\n".join(f'.include "{Path(path).resolve()}"' for path in includes),
        "SA": sa_cell, "RANGE": f"{range_volts:g}", "STEPS": int(steps), "CBL": f"{bitline:.6g}", "CBLB": f"{bitline_bar:.6g}",
        "QPREVIOUS": high if previous else low, "QBPREVIOUS": low if previous else high})
    log = run_ngspice(deck, folder, stem)
    return parse_offset_log(log, range_volts, steps)


def _numbers(line, count):
    words = line.split()[1:]
    try:
        values = [float(word) for word in words[-count:]]
    except ValueError:
        raise SimulationError(f"garbled search line: {line.strip()!r}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise SimulationError(f"garbled search line: {line.strip()!r}")
    return values


def parse_offset_log(text, range_volts, steps):
    """The offset from a search log: both ends decided right, every step decided, and a final bracket."""
    ends = {}
    for line in re.findall(r"(?m)^offset_end .*$", text):
        side = line.split()[1] if len(line.split()) > 1 else ""
        if side not in ("low", "high"):
            raise SimulationError(f"garbled search line: {line.strip()!r}")
        ends[side] = _numbers(line, 3)
    for side, sign in (("low", -1), ("high", 1)):
        if side not in ends:
            raise SimulationError(f"the search log has no decision at the {side} end of the range")
        split, output, half = ends[side]
        if sign * split < half or sign * output < half:
            raise SimulationError(
                f"at the {side} end ({sign * range_volts * 1e3:+g} mV) the amplifier did not decide "
                f"{'1' if sign > 0 else '0'} (outp - outn = {split:.3g} V, Q - QB = {output:.3g} V): "
                "the offset is outside the range, or the amplifier fails")
    # An input that leaves the amplifier or its outputs undecided for the whole window lies on the offset.
    undecided = re.findall(r"(?m)^offset_undecided .*$", text)
    if len(undecided) > 1:
        raise SimulationError("the search log has more than one undecided step")
    done = re.findall(r"(?m)^offset_step .*$", text)
    if not undecided and len(done) != steps:
        raise SimulationError(f"the search ran {len(done)} steps, not {steps}")
    if undecided:
        if not done or _numbers(undecided[0], 1)[0] != _numbers(done[-1], 4)[0]:
            raise SimulationError("the undecided step is not the search's last")
        done = done[:-1]
    for line in done:
        middle, split, output, half = _numbers(line, 4)
        if split * output <= 0 or abs(output) < half:
            raise SimulationError(f"at {middle * 1e3:+.3f} mV the output inverters did not follow the amplifier "
                                  f"(outp - outn = {split:.3g} V, Q - QB = {output:.3g} V)")
    results = re.findall(r"(?m)^offset_result .*$", text)
    if len(results) != 1:
        raise SimulationError("the search log has no final bracket")
    low, high = _numbers(results[0], 2)
    if not -range_volts <= low <= high <= range_volts:
        raise SimulationError(f"garbled final bracket {low} {high}")
    return (low + high) / 2


# Waveforms and delay

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2:
        raise SimulationError(f"waveform file {path} has no header of vector names")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled waveform file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"garbled waveform file {path}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing_time(time, values, level, falling, after=-math.inf):
    """First time after 'after' at which values cross level in the given direction, linearly interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be arrays of the same length, two points or more")
    above = values >= level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    for index in edges:
        start, stop = values[index], values[index + 1]
        moment = time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])
        if moment > after:
            return float(moment)
    return None


def sense_delay(time, sae, outn, outp, vdd, data, after=-math.inf):
    """Sense enable rising through vdd/2 to the deciding output falling through vdd/2, for stored data 0 or 1.

    Reading a 1 (BL above BLB) pulls outn down; reading a 0 pulls outp down. A read whose other output
    falls first is an error."""
    if data not in (0, 1):
        raise ValueError(f"data must be 0 or 1, not {data!r}")
    half = vdd / 2
    start = crossing_time(time, sae, half, falling=False, after=after)
    if start is None:
        raise SimulationError("sense enable never rises through vdd/2")
    falls = {name: crossing_time(time, wave, half, falling=True, after=start) for name, wave in (("outn", outn), ("outp", outp))}
    deciding, other = ("outn", "outp") if data == 1 else ("outp", "outn")
    if falls[deciding] is None:
        raise SimulationError(f"reading {data}: {deciding} never falls through vdd/2 after sense enable")
    if falls[other] is not None and falls[other] < falls[deciding]:
        raise SimulationError(f"reading {data}: {other} fell first, so the amplifier read the wrong value")
    return falls[deciding] - start
