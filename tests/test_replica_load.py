"""Replica bitline load against the extracted slice."""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("coupling", ROOT / "scripts" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

# the array's own bitline wire, beside the slice's wiring
ARRAY_WIRE = 6e-15


def net_total(couplings, net):
    return sum(value for nets, value in couplings.items() if net in nets)


def replica_capacitance(path):
    match = re.search(r"^crbl\s+rbl\s+VSS\s+(\S+)", (ROOT / path).read_text(), re.M)
    assert match, f"{path} has no crbl"
    return coupling.farads(match.group(1))


def test_net_total_of_a_known_netlist(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(".subckt two BL BLB SAE VSS\nC0 BL VSS 2f\nC1 SAE BL 500a\nC2 BLB VSS 1.5f\n.ends\n")
    couplings = coupling.read_couplings(netlist)
    assert net_total(couplings, "BL") == pytest.approx(2.5e-15)
    assert net_total(couplings, "BLB") == pytest.approx(1.5e-15)


def test_replica_bitline_carries_the_extracted_wiring():
    print("extracting the slice")
    subprocess.run(["signoff", "extract", "signoff/zam_slice4.toml", "zam_slice4"], cwd=ROOT, check=True)
    couplings = coupling.read_couplings(ROOT / "build/extracted/zam_slice4.spice")
    wiring = [net_total(couplings, net) for net in ("BL3", "BLB3")]
    print(f"slice wiring BL3 {wiring[0] * 1e15:.2f} fF, BLB3 {wiring[1] * 1e15:.2f} fF")
    expected = ARRAY_WIRE + sum(wiring) / 2
    for path in ("spice/zam_readpath.spice", "spice/zam_sram16x16.spice"):
        assert replica_capacitance(path) == pytest.approx(expected, abs=0.5e-15), path
