"""Replica bitline wiring against a data bitline's, from the extraction."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# (cell, net) pieces of each line: the replica column on the dummy slice
# column, and column 3 of a strip on column 3 of a slice
REPLICA = (("zam_replica_column", "RBL"), ("zam_replica", "RBL"))
DATA = (("zam_strip4", "BL3"), ("zam_slice4", "BL3"))

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def farads(text):
    """A SPICE value in farads: 1.2e-16, 0.12f, 12a."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match or (match.group(2) and match.group(2)[0].lower() not in UNITS):
        raise NetlistError(f"unreadable capacitance '{text}'")
    number, suffix = match.groups()
    return float(number) * (UNITS[suffix[0].lower()] if suffix else 1.0)


def net_capacitance(text):
    """{cell: {net: farads}} of the capacitor cards inside each .subckt of a netlist."""
    totals = defaultdict(lambda: defaultdict(float))
    cell = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        card = fields[0].lower()
        if card == ".subckt":
            cell = fields[1]
        elif card == ".ends":
            cell = None
        elif cell and card[0] == "c":
            if len(fields) < 4:
                raise NetlistError(f"short capacitor card in {cell}: {line.strip()}")
            value = farads(fields[3].split("=")[-1])
            for net in {fields[1], fields[2]}:
                totals[cell][net] += value
    return totals


def line_capacitance(totals, pieces):
    """Sum of a line's pieces, each (cell, net), in farads."""
    total = 0.0
    for cell, net in pieces:
        if cell not in totals:
            raise NetlistError(f"no extracted {cell} in the netlist")
        if net not in totals[cell]:
            raise NetlistError(f"{cell} has no capacitance on {net}")
        total += totals[cell][net]
    return total


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        print("bitline_cap: SIGNOFF_NETLIST unset or missing; run by signoff", file=sys.stderr)
        return 1
    try:
        totals = net_capacitance(Path(path).read_text())
        for cell, net in REPLICA + DATA:
            print(f"{cell} {net}: {line_capacitance(totals, [(cell, net)]) * 1e15:.3f} fF of wiring")
        replica = line_capacitance(totals, REPLICA)
        data = line_capacitance(totals, DATA)
    except NetlistError as error:
        print(f"bitline_cap: {error}", file=sys.stderr)
        return 1
    print(f"replica_wiring_ff = {replica * 1e15:.3f}")
    print(f"data_wiring_ff = {data * 1e15:.3f}")
    print(f"wiring_ratio = {replica / data:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
