"""Wiring capacitance of extracted nets."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def subcircuit_lines(text, name):
    """Cards of one subcircuit, continuation lines joined."""
    cards, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return cards
        if inside:
            if words[0].startswith("+") and cards:
                cards[-1] += " " + line.lstrip("+ ")
            else:
                cards.append(line.strip())
    raise NetlistError(f"no complete subcircuit {name}")


def net_capacitance(text, cell, net):
    """Sum of every capacitor of the cell that touches the net, to any other net."""
    total, found = 0.0, False
    for card in subcircuit_lines(text, cell):
        words = card.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor card '{card}' has no value")
        if net in words[1:3] and words[1] != words[2]:
            total += value(words[3])
            found = True
    if not found:
        raise NetlistError(f"no capacitor of {cell} touches {net}")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+")
    arguments = parser.parse_args()
    try:
        text = arguments.netlist.read_text()
        for net in arguments.nets:
            print(f"{net} = {net_capacitance(text, arguments.cell, net) * 1e15:.3f} fF")
    except (OSError, NetlistError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
