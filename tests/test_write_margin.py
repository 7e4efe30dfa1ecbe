"""Inner nodes of the write-margin bench against the read path's netlists."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "write_margin.sp"
CASES = ROOT / "tests" / "cases" / "write_margin"
NETLISTS = ["spice/zam_readpath.spice", "spice/zam_ctrl.spice", "spice/zam_slice4.spice"]
CELLS = ["zam_bitcell", "zam_precharge", "zam_wdrv", "zam_sa", "zam_dout", "zam_wldrv", "zam_rowdec",
         "zam_replica", "zam_header"]
BLOCK_TITLE = "* Inner nodes of the read path"


def cards(text):
    """SPICE lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def read_subcircuits(paths):
    """Each subcircuit's nets and its instances (name to subcircuit), lower case."""
    subcircuits = {}
    current = None
    for path in paths:
        for card in cards(Path(path).read_text()):
            words = card.lower().split()
            if words[0] == ".subckt":
                current = {"nets": set(words[2:]), "instances": {}}
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "xcrmvd":
                nodes = [word for word in words[1:] if "=" not in word]
                if words[0][0] == "x":
                    current["instances"][words[0]] = nodes[-1]
                    nodes = nodes[:-1]
                else:
                    nodes = nodes[:4] if words[0][0] == "m" else nodes[:2]
                current["nets"].update(nodes)
    return subcircuits


def resolve(name, top, subcircuits):
    """Whether a hierarchical node xdut.x1.net names a net of the netlists; top maps xdut to its cell."""
    *instances, net = name.lower().split(".")
    cell = top.get(instances[0])
    for instance in instances[1:]:
        if cell not in subcircuits:
            return False
        cell = subcircuits[cell]["instances"].get(instance)
    return cell in subcircuits and net in subcircuits[cell]["nets"]


def inner_names(text):
    """Hierarchical node names of a deck, with the line they are on."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("*"):
            found += [(number, name) for name in re.findall(r"\bxdut(?:\.\w+)+", line, re.I)]
    return found


def block_lines(text):
    """Line numbers of the commented block that names the inner nodes, up to the next blank line."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines, 1) if line.startswith(BLOCK_TITLE))
    end = next(number for number, line in enumerate(lines[start:], start + 1) if not line.strip())
    return range(start, end)


def top_instances(text, subcircuits):
    return {words[0].lower(): words[-1].lower() for words in map(str.split, cards(text))
            if words[0].lower().startswith("x") and words[-1].lower() in subcircuits}


@pytest.fixture(scope="module")
def subcircuits():
    missing = [cell for cell in CELLS if not (ROOT / "build" / "cells" / f"{cell}.spice").exists()]
    assert not missing, f"no netlist of {', '.join(missing)}: run make netlists"
    print("reading the read path's netlists")
    return read_subcircuits([ROOT / path for path in NETLISTS]
                            + [ROOT / "build" / "cells" / f"{cell}.spice" for cell in CELLS])


def test_every_inner_node_is_in_the_read_path(subcircuits):
    text = DECK.read_text()
    top = top_instances(text, subcircuits)
    assert top == {"xdut": "zam_readpath"}
    names = inner_names(text)
    print(f"checking {len(names)} inner node names")
    assert len(names) >= 5
    unknown = [name for _, name in names if not resolve(name, top, subcircuits)]
    assert not unknown, f"not in the read path: {unknown}"


def test_inner_nodes_are_named_in_one_block():
    text = DECK.read_text()
    block = block_lines(text)
    print(f"inner-node block on lines {block.start} to {block.stop - 1}")
    outside = [(number, name) for number, name in inner_names(text) if number not in block]
    assert not outside, f"inner nodes named outside the block: {outside}"


def test_a_misspelled_node_is_found(subcircuits):
    text = (CASES / "misspelled.sp").read_text()
    top = top_instances(text, subcircuits)
    unknown = [name for _, name in inner_names(text) if not resolve(name, top, subcircuits)]
    print(f"unknown in the case: {unknown}")
    assert unknown == ["xdut.xcore.xfar.qq", "xdut.xcore.wl14"]


def test_a_node_outside_the_block_is_found():
    text = (CASES / "outside.sp").read_text()
    block = block_lines(text)
    outside = [name for number, name in inner_names(text) if number not in block]
    print(f"outside the block in the case: {outside}")
    assert outside == ["xdut.bl15"]
