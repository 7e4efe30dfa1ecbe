#!/usr/bin/env python3
"""Power-up sweep over corners and temperatures."""

import argparse
import datetime
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zamsense.toml"
BENCH = "power_up"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-20, 85]
RUNS = ROOT / "build" / "sweep" / BENCH
OUTPUT = ROOT / "doc" / "sweeps" / "power_up.md"


def command(corner):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", "temp=" + ",".join(map(str, TEMPERATURES)), "-j", "2",
            "--out", (RUNS / corner).relative_to(ROOT).as_posix()]


def figures(text, corner):
    """Figures by temperature from the lines that signoff sim prints, such as 'power_up tt temp=-20.0: a=1 b=2'."""
    found = {}
    for line in text.split("\n"):
        match = re.match(rf"\s*{BENCH} {corner} temp=(-?[\d.]+): (.*)$", line)
        if match:
            found[round(float(match[1]))] = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.eE+-]+)", match[2])}
    return found


def notes(corner, temperature):
    """What the post script said about the first access and HOLD, one line each."""
    found = sorted((RUNS / corner).glob(f"**/{BENCH}/{corner}_temp_{temperature}*/post.log"))
    if len(found) != 1:
        return [f"{len(found)} post.log files for {corner} at {temperature} C under {(RUNS / corner).relative_to(ROOT)}"]
    path = found[0]
    lines = [line.strip() for line in path.read_text().split("\n")]
    return [line for line in lines if line.startswith(("first access", "HOLD", "read ")) or "withheld" in line or "error" in line]


def sweep():
    rows, failures = [], []
    for corner in CORNERS:
        print(f"sweep: {' '.join(command(corner))}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(command(corner), cwd=ROOT, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(done.stdout, end="", flush=True)
        if done.returncode:
            failures.append(f"{corner}: signoff sim exited {done.returncode}: {done.stderr.strip()[-300:]}")
        found = figures(done.stdout, corner)
        for temperature in TEMPERATURES:
            rows.append({"corner": corner, "temp": temperature, "figures": found.get(temperature, {}),
                         "notes": notes(corner, temperature), "cpu": seconds / len(TEMPERATURES)})
    return rows, failures


def number(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def report(rows, failures, date):
    lines = ["# Power-up sweep", "",
             f"Run on {date} with `make sweep-power-up`, on the schematic with the drawn slice (precharge, write driver "
             "and amplifier) from its extracted layout. It runs for each corner:", "",
             "```", " ".join(command("CORNER")), "```", "",
             "Each run ramps VDD from 0 V, writes and reads rows 15 and 0, and checks that no wordline, "
             "the replica wordline, SAE or WDEN passes 0.3 V before the first access. CPU is the time of the "
             "corner's call, signoff and both ngspice runs, halved.", "",
             "| Corner | Temperature | Bits correct | Highest line before the first access (mV) | HOLD lead on the first access (ns) | CPU (s) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        figures = row["figures"]
        lines.append(f"| {row['corner']} | {row['temp']} C | {number(figures, 'bits_correct', 0)} | "
                     f"{number(figures, 'idle_peak_mv', 1)} | {number(figures, 'hold_lead_ns', 2)} | {row['cpu']:.0f} |")
    lines += ["", "## Margins", ""]
    peaks = [row for row in rows if "idle_peak_mv" in row["figures"]]
    leads = [row for row in rows if "hold_lead_ns" in row["figures"]]
    if peaks:
        worst = max(peaks, key=lambda row: row["figures"]["idle_peak_mv"])
        lines.append(f"The highest line before the first access is {worst['figures']['idle_peak_mv']:.1f} mV, "
                     f"at {worst['corner']} and {worst['temp']} C, against the limit of 300 mV.")
    if leads:
        worst = min(leads, key=lambda row: row["figures"]["hold_lead_ns"])
        lines.append(f"HOLD releases latest at {worst['corner']} and {worst['temp']} C, "
                     f"{worst['figures']['hold_lead_ns']:.2f} ns before the first access.")
    missing = [f"{row['corner']} at {row['temp']} C" for row in rows if "bits_correct" not in row["figures"]]
    lines.append(f"Runs without a bits figure: {', '.join(missing) if missing else 'none'}.")
    lines += ["", "## What each run's check said", ""]
    for row in rows:
        lines.append(f"- {row['corner']} at {row['temp']} C: " + " ".join(row["notes"]))
    if failures:
        lines += ["", "## Failed calls", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the power-up bench at every corner and both temperature ends.")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="the results file")
    options = parser.parse_args()
    rows, failures = sweep()
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(report(rows, failures, datetime.date.today().isoformat()))
    print(f"sweep: results in {options.output}")
    failures += [f"{row['corner']} at {row['temp']} C gave no bits_correct" for row in rows if "bits_correct" not in row["figures"]]
    if failures:
        sys.exit("sweep: " + "; ".join(failures))


if __name__ == "__main__":
    main()
