#!/usr/bin/env python3
"""Access time plot.

Draws the read access time against supply and temperature at ss and ff from
doc/sweeps/access.txt, the record of `make sweep-access`, which ran on
2026-12-24:

    signoff sim signoff/zamsense.toml access --corner ss,ff --at vdd=1.62,1.8,1.98 --at temp=-20,27,85 -j 2 --out build/plots/access

The access bench simulates the whole macro with the extracted slice.

    python3 scripts/plot_access.py doc/sweeps/access.txt doc/plots/access.png
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["ss", "ff"]
SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = [-20.0, 27.0, 85.0]
LIMIT_NS = 5.0
COLOURS = {"ss": ["#fdae6b", "#e6550d", "#7f2704"], "ff": ["#9ecae1", "#3182bd", "#08306b"]}
LINE = re.compile(r"^access (\w+) (.*?): (.*)$")


def read_record(path):
    """{(corner, vdd, temp): tacc_ns} from the record's figure lines; other lines are comments or failures."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_access: no record {path}; run make sweep-access first")
    found, failures = {}, []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        match = LINE.match(line)
        if not match:
            if line.strip() and not line.startswith(("#", "row ")):
                failures.append(f"{path}:{number}: {line.strip()}")
            continue
        corner, settings, figures = match.groups()
        at = dict(re.findall(r"(\w+)=(-?[\d.]+)", settings))
        values = dict(re.findall(r"(\w+)=(-?[\d.eE+-]+)", figures))
        try:
            key = (corner, round(float(at["vdd"]), 3), round(float(at["temp"]), 1))
            found[key] = float(values["tacc_ns"])
        except (KeyError, ValueError):
            failures.append(f"{path}:{number}: no vdd, temp or tacc_ns in: {line.strip()}")
    return found, failures


def plot(found, png):
    try:
        import matplotlib
    except ImportError:
        sys.exit("plot_access: matplotlib is not installed; install requirements.txt")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (by_supply, by_temperature) = plt.subplots(1, 2, figsize=(8, 4.6), dpi=100, sharey=True)
    for corner in CORNERS:
        for index, temperature in enumerate(TEMPERATURES):
            values = [found[(corner, vdd, temperature)] for vdd in SUPPLIES]
            by_supply.plot(SUPPLIES, values, "o-", color=COLOURS[corner][index], label=f"{corner}, {temperature:g} C")
        for index, vdd in enumerate(SUPPLIES):
            values = [found[(corner, vdd, temperature)] for temperature in TEMPERATURES]
            by_temperature.plot(TEMPERATURES, values, "s-", color=COLOURS[corner][index], label=f"{corner}, {vdd:g} V")
    by_supply.set_xlabel("VDD (V)")
    by_supply.set_ylabel("CLK to Q (ns)")
    by_supply.set_xticks(SUPPLIES)
    by_temperature.set_xlabel("Temperature (C)")
    by_temperature.set_xticks(TEMPERATURES)
    for axes in (by_supply, by_temperature):
        axes.grid(True, alpha=0.3)
    by_supply.legend(fontsize=8, ncol=2)
    # between the slow corner's lines at 1.62 V and 1.8 V
    by_temperature.legend(fontsize=8, ncol=2, loc="center", bbox_to_anchor=(0.5, 0.76))
    worst = max(found.values())
    figure.suptitle(f"Read access time, 10 fF on each Q (slowest {worst:.3f} ns, limit {LIMIT_NS:g} ns)", fontsize=11)
    figure.text(0.01, 0.01, "make sweep-access, 2026-12-24; macro with the extracted slice", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, metadata={"Software": "scripts/plot_access.py", "Source": "doc/sweeps/access.txt"})
    print(f"plot_access: {len(found)} points -> {png}, {Path(png).stat().st_size} bytes")


def main():
    parser = argparse.ArgumentParser(description="Plot the access time sweep.")
    parser.add_argument("record", type=Path)
    parser.add_argument("png", type=Path)
    options = parser.parse_args()
    print(f"plot_access: reading {options.record}")
    found, failures = read_record(options.record)
    for failure in failures:
        print(f"plot_access: not a figure line: {failure}", file=sys.stderr)
    missing = [f"{corner} {vdd:g} V {temperature:g} C" for corner in CORNERS for vdd in SUPPLIES for temperature in TEMPERATURES
               if (corner, vdd, temperature) not in found]
    if missing:
        raise SystemExit(f"plot_access: the record has no access time at {', '.join(missing)}")
    options.png.parent.mkdir(parents=True, exist_ok=True)
    plot(found, options.png)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
