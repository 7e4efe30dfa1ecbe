"""Sense amplifier offset bench."""

import sys

from . import search, workload as workloads


def main():
    try:
        header, netlist, folder = search.bench_inputs()
        load = workloads.read_workload()
        # start from the value read most often
        previous = load.dominant_read()
        print(f"searching the offset, previous output {previous}")
        offset = search.find_offset(header, netlist, folder, previous=previous)
    except (search.SimulationError, ValueError) as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
