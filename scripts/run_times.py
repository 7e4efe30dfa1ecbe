#!/usr/bin/env python3
"""Run time of a sign-off by bench.

Reads the run folders that `signoff run` leaves under build/signoff/NAME/spec
and prints a Markdown table: the runs of each bench, the seconds per run and
the minutes in all. Each ngspice run is single-threaded, so a run's elapsed
time, from its first file to its last, stands for its CPU time.

    python3 scripts/run_times.py build/signoff/zamsense/spec
"""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first file of a run folder to its last, over every file below it."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files, so its run time is unknown")
    return max(times) - min(times)


def bench_times(spec):
    """{bench: [seconds of each run]} under a sign-off's spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"no run folders at {spec}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        if runs:
            times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise ValueError(f"{spec} holds no run folders")
    return times


def table(times):
    rows = ["| Bench | Runs | Seconds per run | Minutes in all |", "|---|---|---|---|"]
    total = 0.0
    for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        rows.append(f"| {bench} | {len(seconds)} | {sum(seconds) / len(seconds):.1f} | {sum(seconds) / 60:.1f} |")
    rows.append(f"| total | | | {total / 60:.0f} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="a sign-off's spec folder, build/signoff/NAME/spec")
    options = parser.parse_args()
    try:
        print(f"run_times: reading {options.spec}", file=sys.stderr)
        print(table(bench_times(options.spec)))
    except (OSError, ValueError) as error:
        sys.exit(f"run_times: error: {error}")


if __name__ == "__main__":
    main()
