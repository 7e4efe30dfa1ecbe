"""Names in the extracted strip and replica column."""

import importlib.util
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def extract(cell):
    print(f"extracting {cell}")
    subprocess.run(["signoff", "extract", "signoff/zam_drawn.toml", cell], cwd=ROOT, check=True)
    return (EXTRACTED / f"{cell}.spice").read_text()


def nodes_and_ports(text, cell):
    """The nodes of a flat extracted netlist, and the ports on its .subckt line."""
    text = re.sub(r"\n\+", " ", text)
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert header, f"no .subckt {cell} line"
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxCc":
            nodes.update(field for field in fields[1:] if "=" not in field)
    return nodes, header.group(1).split()


def schematic_ports(path, cell):
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()


def test_strip_keeps_every_cell_node_and_port():
    nodes, ports = nodes_and_ports(extract("zam_strip4"), "zam_strip4")
    print(f"{len(nodes)} nodes, ports {' '.join(ports)}")
    assert ports == schematic_ports("spice/zam_strip4.spice", "zam_strip4")
    missing = [port for port in ports if port not in nodes]
    assert not missing, f"ports on no device or wire: {missing}"
    wanted = [f"xr{row}c{column}_{node}" for row in range(16) for column in range(4) for node in ("q", "qb")]
    missing = [name for name in wanted if name not in nodes]
    print(f"{len(wanted) - len(missing)} of {len(wanted)} cell nodes found")
    assert not missing, f"cell nodes lost in the extraction: {missing[:8]}"


def test_replica_column_keeps_its_cell_nodes():
    nodes, ports = nodes_and_ports(extract("zam_replica_column"), "zam_replica_column")
    assert ports == schematic_ports("spice/zam_replica_column.spice", "zam_replica_column")
    # the node that each cell holds against its tie to VDD: idle rows, then the replica cells
    first = min(int(name[2:]) for name in re.findall(r"(?m)^(xr\d+) .* zam_replica_cell$",
                                                        (ROOT / "spice" / "zam_replica_column.spice").read_text()))
    print(f"replica cells from row {first}")
    wanted = [f"xr{row}_qb" for row in range(first)] + [f"xr{row}_q" for row in range(first, 16)]
    missing = [name for name in wanted if name not in nodes]
    print(f"{len(wanted) - len(missing)} of {len(wanted)} replica-column nodes found")
    assert not missing, f"cell nodes lost in the extraction: {missing}"


def test_neighbouring_bitlines_couple_under_five_percent():
    extract("zam_strip4")
    spec = importlib.util.spec_from_file_location("coupling", ROOT / "scripts" / "coupling.py")
    coupling = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(coupling)
    assert coupling.main([str(EXTRACTED / "zam_strip4.spice"), "--neighbours", "--limit-neighbour", "0.05"]) == 0
