"""Nodes that the benches set and probe, against the extracted netlists.

A .ic on a node that the simulated netlist lacks starts a bitcell at its
metastable point without a word from ngspice, and a .save on one loses a
wave. Every hierarchical node that a deck or a stimulus names in .ic,
.nodeset, .save, .meas or wrdata must exist in the netlists that the sign-off
simulates: the drawn cells' extractions, the other cells' schematics, the
kit's standard cells and the SPICE levels above them.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from zamsense import duty, strip

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
# drawn cells, simulated from their extractions
DRAWN = ["zam_core", "zam_strip4", "zam_replica_column", "zam_replica", "zam_slice4", "zam_bitcell", "zam_sa",
         "zam_precharge", "zam_wdrv"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = sorted((ROOT / "spice").glob("*.spice"))
NODE = re.compile(r"(?i)\bv\(([^()\s,]+)\)")


class Subckt:
    def __init__(self, name, ports):
        self.name, self.ports = name, [port.lower() for port in ports]
        self.nets = set(self.ports)
        self.instances = {}


def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def element_nodes(fields):
    """(nodes, subcircuit or None) of an element card."""
    kind = fields[0][0].lower()
    if kind == "x":
        words = [word for word in fields[1:] if "=" not in word and word.lower() != "params:"]
        return words[:-1], words[-1].lower()
    if kind in "rclvie":
        return fields[1:3], None
    if kind in "mdqsgbjk":
        return fields[1:5], None
    return [], None


def read_subckts(path, index):
    top = Subckt("", [])
    current = top
    for card in cards(Path(path).read_text()):
        fields = card.split()
        word = fields[0].lower()
        if word == ".subckt":
            current = Subckt(fields[1].lower(), [field for field in fields[2:] if "=" not in field and field != "params:"])
        elif word == ".ends":
            index[current.name] = current
            current = top
        elif not word.startswith("."):
            nodes, subckt = element_nodes(fields)
            current.nets.update(node.lower() for node in nodes)
            if subckt:
                current.instances[word] = subckt
    return top


@pytest.fixture(scope="module")
def index():
    print(f"extracting {', '.join(DRAWN)}")
    done = subprocess.run(["signoff", "extract", "signoff/zamsense.toml", *DRAWN], cwd=ROOT, capture_output=True,
                          text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    subckts = {}
    for path in [KIT_CELLS, *sorted((ROOT / "build" / "cells").glob("*.spice")), *LEVELS]:
        read_subckts(path, subckts)
    # the extractions replace the drawn cells' schematics, as in the sign-off
    for cell in DRAWN:
        path = EXTRACTED / f"{cell}.spice"
        assert path.is_file(), f"no extraction of {cell}"
        read_subckts(path, subckts)
    return subckts


def resolve(index, subckt, parts):
    """Whether a dotted node path exists below a subcircuit."""
    head, rest = parts[0].lower(), parts[1:]
    if not rest:
        return head in subckt.nets
    if head not in subckt.instances or subckt.instances[head] not in index:
        return False
    return resolve(index, index[subckt.instances[head]], rest)


def probed_nodes(text):
    """Hierarchical node names on the lines that set or probe nodes, and those that a deck's own elements
    join (a 0 V source onto an inner node, for instance)."""
    nodes, inside = set(), False
    for line in text.splitlines():
        if re.match(r"(?i)^\s*(\.ic|\.nodeset|\.save|\.meas|\.measure|wrdata)\b", line):
            inside = True
        elif not line.startswith("+"):
            inside = False
        if inside:
            nodes.update(name for name in NODE.findall(line) if "." in name)
        elif re.match(r"(?i)^[vrcei]\w*\s", line):
            fields = line.split()
            nodes.update(node for node in fields[1:3] if "." in node and not re.fullmatch(r"[\d.]+\w*", node))
    return nodes


def read_subckts_text(text, index):
    path = Path(os.environ.get("TMPDIR", "/tmp")) / f"nodes_{os.getpid()}.spice"
    path.write_text(text)
    try:
        return read_subckts(path, index)
    finally:
        path.unlink()


DECKS = sorted((ROOT / "benches").rglob("*.sp"))
STIMULI = {path: ROOT / "benches" / f"{path.stem}.sp" for path in sorted((ROOT / "benches" / "stimulus").glob("*.spice"))}


@pytest.mark.parametrize("deck", DECKS, ids=[str(path.relative_to(ROOT / "benches")) for path in DECKS])
def test_deck_nodes_exist(deck, index):
    # the deck's own subcircuits join the index
    text = deck.read_text()
    subckts = dict(index)
    top = read_subckts_text(text, subckts)
    nodes = probed_nodes(text)
    print(f"{deck.name}: {len(nodes)} hierarchical nodes")
    missing = sorted(node for node in nodes if not resolve(subckts, top, node.split(".")))
    assert not missing, f"{deck.name} names nodes the netlists lack: {missing[:8]}"


@pytest.mark.parametrize("stimulus", list(STIMULI), ids=[path.stem for path in STIMULI])
def test_stimulus_nodes_exist(stimulus, index):
    top = read_subckts_text(STIMULI[stimulus].read_text(), dict(index))
    nodes = probed_nodes(stimulus.read_text())
    print(f"{stimulus.name}: {len(nodes)} hierarchical nodes")
    missing = sorted(node for node in nodes if not resolve(index, top, node.split(".")))
    assert not missing, f"{stimulus.name} names nodes the netlists lack: {missing[:8]}"


def test_generated_cards_exist(index):
    # the initial states that the model and aging benches write, on the levels they instantiate
    cycles = dict(index)
    read_subckts_text((ROOT / "benches" / "aging" / "cycle.sp").read_text(), cycles)
    stored = {strip.FARTHEST_ROW: 0}
    cases = [("xcore", "zam_readcore", strip.initial_cards("xcore.xstrip", stored, 1)),
             ("xdut", "zam_readpath", strip.initial_cards("xdut.xcore.xstrip", stored, 1)),
             ("xstrip", "zam_strip4", strip.initial_cards("xstrip", stored, 1)),
             ("xread0", "zam_aging_cycle", duty._initial_state(duty.workloads.read_workload(), "xread0", 0))]
    for instance, subckt, text in cases:
        top = Subckt("", [])
        top.instances = {instance: subckt}
        nodes = probed_nodes(text)
        print(f"{instance} ({subckt}): {len(nodes)} nodes")
        missing = sorted(node for node in nodes if not resolve(cycles, top, node.split(".")))
        assert nodes and not missing, f"{instance}: {missing[:8]}"


def test_missing_node_is_found(index):
    top = Subckt("", [])
    top.instances = {"xdut": "zam_sram16x16"}
    assert resolve(index, top, "xdut.xcore.xstrip3_xr15c3_q".split("."))
    assert not resolve(index, top, "xdut.xcore.xstrip3.xr15c3.q".split("."))
    assert not resolve(index, top, "xdut.xarray.xr15c15.q".split("."))


def renamed(text, cell, old, new):
    """CELL's subcircuit in a netlist text with instance OLD, and its flattened nets OLD_*, named NEW."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        if inside and not line.lstrip().startswith("*"):
            line = re.sub(rf"(?i)(?<![\w.]){re.escape(old)}(?=$|[\s_.])", new, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def renamed_cases():
    path = ROOT / "tests" / "cases" / "nodes" / "renamed_instance.txt"
    cases = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            cell, old, new, deck = line.split()
            cases.append((cell, old, new, ROOT / deck))
    return cases


@pytest.mark.parametrize("cell, old, new, deck", renamed_cases(), ids=lambda value: str(value).split("/")[-1])
def test_renamed_instance_is_caught(cell, old, new, deck, index):
    # the netlist that holds CELL, as the sign-off reads it
    sources = [EXTRACTED / f"{cell}.spice"] if cell in DRAWN else [*LEVELS]
    changed = dict(index)
    for source in sources:
        read_subckts_text(renamed(source.read_text(), cell, old, new), changed)
    assert changed[cell].instances != index[cell].instances or changed[cell].nets != index[cell].nets, \
        f"{old} is not an instance or net prefix of {cell}"
    text = deck.read_text()
    top = read_subckts_text(text, dict(changed))
    missing = [node for node in probed_nodes(text) if not resolve(changed, top, node.split("."))]
    print(f"{deck.name} with {cell}'s {old} named {new}: {len(missing)} nodes missing")
    assert missing, f"renaming {old} in {cell} left every node of {deck.name} resolved"
