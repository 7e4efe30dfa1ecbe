"""Bitline coupling balance.

Reads an extracted netlist (capacitance cards between two nets) and prints,
for each column, the coupling of BL and of BLB to the nets that switch while
the bitlines float: SAE, the amplifier's inner nets and the precharge and
write-driver controls. Each row pairs a net of BL's half of the amplifier
with its mirror in BLB's half, so a balanced layout gives equal columns.

    python3 scripts/coupling.py build/extracted/zam_sa.spice
    python3 scripts/coupling.py build/extracted/zam_slice4.spice --limit-ff 0.1 --limit-share 0.2

With --limit-ff and --limit-share it exits 1 when a pair differs by more than
both.

With --neighbours it prints instead, for each bitline of an extracted array
strip, its coupling to each bitline of the neighbouring columns against its
own capacitance (the sum of its capacitor cards: the wiring, without the
devices' junctions, so the share is an upper bound), and exits 1 when a
share exceeds --limit-neighbour:

    python3 scripts/coupling.py build/extracted/zam_strip4.spice --neighbours --limit-neighbour 0.05
"""

import argparse
import re
import sys
from collections import defaultdict

# net coupled to BL, net coupled to BLB (its mirror)
PAIRS = [
    ("SAE", "SAE"),
    ("x1", "x2"),
    ("x2", "x1"),
    ("outn", "outp"),
    ("outp", "outn"),
    ("tail", "tail"),
    ("PCHB", "PCHB"),
    ("WDEN", "WDEN"),
]

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def farads(text):
    """A SPICE value in farads: 1.2e-16, 0.12f, 12a."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable capacitance '{text}'")
    number, suffix = match.groups()
    if suffix and suffix[0].lower() not in UNITS:
        raise ValueError(f"unknown unit in '{text}'")
    scale = UNITS[suffix[0].lower()] if suffix else 1.0
    return float(number) * scale


def read_couplings(path):
    """{frozenset of two nets: farads} from the C cards of a netlist."""
    coupling = defaultdict(float)
    cards = 0
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0][0] in "cC":
                continue
            if len(fields) < 4:
                raise ValueError(f"{path}: short capacitor card: {line.strip()}")
            a, b = fields[1], fields[2]
            value = fields[3].split("=")[-1]
            cards += 1
            if a != b:
                coupling[frozenset((a, b))] += farads(value)
    if cards == 0:
        raise ValueError(f"{path}: no capacitor cards")
    return coupling


def columns(coupling):
    """Column suffixes present: [''] for one amplifier, ['0', '1', ...] for a slice."""
    nets = set().union(*coupling)
    found = sorted(n[2:] for n in nets if re.fullmatch(r"BL\d+", n))
    if found:
        return found
    if "BL" in nets and "BLB" in nets:
        return [""]
    raise ValueError("no BL and BLB nets in the netlist")


def inner(net, column):
    """Name of an amplifier net in column: x1 in a slice is xsa0_x1."""
    if net in ("SAE", "PCHB", "WDEN") or column == "":
        return net
    return f"xsa{column}_{net}"


def table(coupling):
    """Rows of (column, BL's net, BLB's net, BL fF, BLB fF)."""
    rows = []
    for column in columns(coupling):
        bl, blb = f"BL{column}", f"BLB{column}"
        for net_bl, net_blb in PAIRS:
            c_bl = coupling.get(frozenset((bl, inner(net_bl, column))), 0.0) * 1e15
            c_blb = coupling.get(frozenset((blb, inner(net_blb, column))), 0.0) * 1e15
            rows.append((column, net_bl, net_blb, c_bl, c_blb))
    return rows


def total(coupling, net):
    """Farads of every capacitor card on a net."""
    return sum(value for nets, value in coupling.items() if net in nets)


def neighbour_table(coupling):
    """Rows of (column, bitline, neighbour's bitline, coupling fF, bitline's total fF)."""
    found = sorted(int(column) for column in columns(coupling) if column != "")
    if not found:
        raise ValueError("no numbered columns (BL0, BL1, ...) in the netlist")
    rows = []
    for column in found:
        for line in (f"BL{column}", f"BLB{column}"):
            line_total = total(coupling, line) * 1e15
            for other in (column - 1, column + 1):
                if other not in found:
                    continue
                for neighbour in (f"BL{other}", f"BLB{other}"):
                    c_pair = coupling.get(frozenset((line, neighbour)), 0.0) * 1e15
                    rows.append((column, line, neighbour, c_pair, line_total))
    return rows


def balanced(c_bl, c_blb, limit_ff, limit_share):
    difference = abs(c_bl - c_blb)
    return difference <= limit_ff or difference <= limit_share * max(c_bl, c_blb)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--limit-ff", type=float)
    parser.add_argument("--limit-share", type=float)
    parser.add_argument("--neighbours", action="store_true", help="coupling between neighbouring columns' bitlines")
    parser.add_argument("--limit-neighbour", type=float, help="largest share of a bitline's capacitance, as a fraction")
    args = parser.parse_args(argv)
    print(f"reading {args.netlist}")
    if args.neighbours:
        return neighbours(args.netlist, args.limit_neighbour)
    rows = table(read_couplings(args.netlist))
    print(f"{'column':<7}{'BL to':<7}{'fF':>7}   {'BLB to':<7}{'fF':>7}{'diff fF':>9}")
    failures = 0
    for column, net_bl, net_blb, c_bl, c_blb in rows:
        mark = ""
        if args.limit_ff is not None and args.limit_share is not None:
            if not balanced(c_bl, c_blb, args.limit_ff, args.limit_share):
                mark = "  unbalanced"
                failures += 1
        print(f"{column or '-':<7}{net_bl:<7}{c_bl:7.3f}   {net_blb:<7}{c_blb:7.3f}{c_bl - c_blb:9.3f}{mark}")
    if failures:
        print(f"{failures} unbalanced pairs")
        return 1
    return 0


def neighbours(netlist, limit):
    rows = neighbour_table(read_couplings(netlist))
    print(f"{'column':<7}{'bitline':<9}{'to':<8}{'fF':>8}{'total fF':>10}{'share':>8}")
    failures = 0
    for column, line, neighbour, c_pair, line_total in rows:
        share = c_pair / line_total if line_total else 0.0
        mark = ""
        if limit is not None and share > limit:
            mark = "  over"
            failures += 1
        print(f"{column:<7}{line:<9}{neighbour:<8}{c_pair:8.3f}{line_total:10.3f}{share * 100:7.2f}%{mark}")
    worst = max(rows, key=lambda row: row[3] / row[4] if row[4] else 0.0)
    print(f"largest share: {worst[1]} to {worst[2]}, {worst[3] / worst[4] * 100:.2f}%")
    if failures:
        print(f"{failures} couplings over {limit * 100:g}%")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
