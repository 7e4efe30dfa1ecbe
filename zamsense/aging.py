"""Aged sense amplifier netlist."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# end-of-life threshold shift at a duty factor of 1
FULL_SHIFT_VOLTS = 0.030

TYPES = ("nmos", "pmos")


class NetlistError(ValueError):
    """A netlist or duty-factor file that can't be used."""


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    kind: str
    rest: list = field(default_factory=list)


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    # every line inside, in order: a Device, or a card kept as it is
    body: list

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        return list(found)

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        return None


def device_kind(model):
    """nmos or pmos from a model name, or None for anything else."""
    lowered = model.lower()
    if re.search(r"pfet|pmos", lowered):
        return "pmos"
    if re.search(r"nfet|nmos", lowered):
        return "nmos"
    return None


def _cards(text):
    """Lines with continuations joined and comments dropped."""
    cards = []
    for line in text.split("\n"):
        line = re.sub(r"(\s\$\s|;).*", "", line).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError("a continuation line opens the netlist")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def _positional(words):
    """The words before the first name=value parameter (quotes may hold spaces after joining)."""
    for index, word in enumerate(words):
        if "=" in word:
            return words[:index], words[index:]
    return words, []


def read_subckt(path, cell="zam_sa"):
    """The subcircuit named cell in the netlist at path."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    cards = _cards(path.read_text(errors="replace"))
    start = next((index for index, card in enumerate(cards)
                  if card.lower().startswith(".subckt ") and len(card.split()) > 1 and card.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise NetlistError(f"netlist {path} has no .subckt {cell}")
    ports = [word for word in cards[start].split()[2:] if "=" not in word and word.lower() != "params:"]
    devices, body = [], []
    for card in cards[start + 1:]:
        lowered = card.lower()
        if lowered.startswith(".ends"):
            break
        if lowered.startswith(".subckt"):
            raise NetlistError(f"netlist {path}: .subckt {cell} has no .ends")
        words = card.split()
        positional, parameters = _positional(words)
        first = words[0][0].lower()
        if first in "xm" and len(positional) >= 6 and (kind := device_kind(positional[-1])):
            if len(positional) != 6:
                raise NetlistError(f"netlist {path}: transistor {words[0]} has {len(positional) - 2} terminals, not 4")
            name, drain, gate, source, bulk, model = positional
            device = Device(name, drain, gate, source, bulk, model, kind, parameters)
            devices.append(device)
            body.append(device)
        elif first == "x":
            raise NetlistError(f"netlist {path}: {cell} instantiates {words[0]} ({positional[-1]}), "
                               "which is no transistor; flatten the cell before aging it")
        elif first == "m":
            raise NetlistError(f"netlist {path}: transistor {words[0]} has no nfet or pfet model")
        else:
            body.append(card)
    else:
        raise NetlistError(f"netlist {path}: .subckt {cell} has no .ends")
    if not devices:
        raise NetlistError(f"netlist {path}: .subckt {cell} holds no transistor")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"netlist {path}: .subckt {cell} names a transistor twice")
    return Subcircuit(cell, ports, devices, body)


def read_duty(path):
    """Duty factors by device name: {name: (type, duty)}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"duty-factor file {path} is missing")
    duties, seen = {}, set()
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}, line {number}"
        words = text.split()
        if len(words) != 3:
            raise NetlistError(f"{where}: expected 'device type duty', got {text!r}")
        name, kind, value = words
        if kind not in TYPES:
            raise NetlistError(f"{where}: unknown type {kind!r}; use nmos or pmos")
        try:
            duty = float(value)
        except ValueError:
            raise NetlistError(f"{where}: duty factor {value!r} is not a number") from None
        if not math.isfinite(duty):
            raise NetlistError(f"{where}: duty factor {value!r} is not a finite number")
        if not 0.0 <= duty <= 1.0:
            raise NetlistError(f"{where}: duty factor {value} is outside 0 to 1")
        if name.lower() in seen:
            raise NetlistError(f"{where}: device {name} is listed twice")
        seen.add(name.lower())
        duties[name] = (kind, duty)
    if not duties:
        raise NetlistError(f"duty-factor file {path} lists no device")
    return duties


def shift_volts(duty):
    """End-of-life threshold shift for a duty factor."""
    return FULL_SHIFT_VOLTS * duty


def aged_subckt(subckt, duties, aged_name=None):
    """Text of the aged copy: each gate behind a DC source that weakens its transistor by its shift.

    PBTI raises an NMOS threshold, so its inner gate sits below the outer one; NBTI raises a PMOS |Vt|, so
    its inner gate sits above."""
    aged_name = aged_name or f"{subckt.name}_aged"
    by_name = {name.lower(): (name, kind, duty) for name, (kind, duty) in duties.items()}
    if missing := [device.name for device in subckt.devices if device.name.lower() not in by_name]:
        raise NetlistError(f"the duty-factor file lacks {', '.join(missing)}")
    if extra := [name for name, _, _ in by_name.values() if subckt.device(name) is None]:
        raise NetlistError(f".subckt {subckt.name} has no device {', '.join(extra)}, which the duty-factor file lists")
    nets = {net.lower() for net in subckt.nets()}
    lines = [f"* {subckt.name} aged: {FULL_SHIFT_VOLTS * 1e3:g} mV of threshold shift per unit of BTI duty factor",
             f".subckt {aged_name} {' '.join(subckt.ports)}"]
    for entry in subckt.body:
        if not isinstance(entry, Device):
            lines.append(entry)
            continue
        _, kind, duty = by_name[entry.name.lower()]
        if kind != entry.kind:
            raise NetlistError(f"the duty-factor file calls {entry.name} {kind}, but its model {entry.model} is {entry.kind}")
        inner = f"bti_{entry.name}"
        while inner.lower() in nets:
            inner += "_"
        nets.add(inner.lower())
        shift = shift_volts(duty)
        if kind == "nmos":
            source = f"VBTI_{entry.name} {entry.gate} {inner} DC {shift:.6g}"
        else:
            source = f"VBTI_{entry.name} {inner} {entry.gate} DC {shift:.6g}"
        lines += [f"* {entry.name}: duty {duty:.4f}, {'PBTI' if kind == 'nmos' else 'NBTI'} shift {shift * 1e3:.3f} mV",
                  source,
                  " ".join([entry.name, entry.drain, inner, entry.source, entry.bulk, entry.model, *entry.rest])]
    lines.append(f".ends {aged_name}")
    return "\n".join(lines) + "\n"


def write_aged(netlist, duty_path, out, cell="zam_sa"):
    subckt = read_subckt(netlist, cell)
    text = aged_subckt(subckt, read_duty(duty_path))
    Path(out).write_text(text)
    return subckt


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the aged copy of the sense amplifier.")
    parser.add_argument("netlist")
    parser.add_argument("duty")
    parser.add_argument("out")
    parser.add_argument("--cell", default="zam_sa")
    arguments = parser.parse_args(argv)
    try:
        subckt = write_aged(arguments.netlist, arguments.duty, arguments.out, arguments.cell)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}: {subckt.name}_aged, {len(subckt.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
