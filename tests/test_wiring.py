"""Wiring capacitance of extracted nets."""

import re
import subprocess
from pathlib import Path

import pytest

from zamsense.wiring import NetlistError, net_capacitance, value

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests/cases/wiring/slice.spice").read_text()

# the array's own bitline wire, beside the slice's wiring
ARRAY_WIRE = 6e-15


def test_values_with_prefixes():
    assert value("500a") == pytest.approx(5e-16)
    assert value("0.25f") == pytest.approx(2.5e-16)
    assert value("2.0e-15") == pytest.approx(2e-15)


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        value("2.0x")


def test_sum_of_both_orders_and_continuations():
    assert net_capacitance(CASE, "two", "BL") == pytest.approx(2.75e-15)
    assert net_capacitance(CASE, "two", "BLB") == pytest.approx(1.6e-15)


def test_other_subcircuit_not_counted():
    assert net_capacitance(CASE, "other", "BL") == pytest.approx(9e-15)


def test_missing_subcircuit_or_net_fails():
    with pytest.raises(NetlistError):
        net_capacitance(CASE, "three", "BL")
    with pytest.raises(NetlistError):
        net_capacitance(CASE, "two", "WL")


def replica_capacitance(path):
    match = re.search(r"^crbl\s+rbl\s+VSS\s+(\S+)", (ROOT / path).read_text(), re.M)
    assert match, f"{path} has no crbl"
    return value(match.group(1))


def test_replica_bitline_carries_the_extracted_wiring():
    print("extracting the slice")
    subprocess.run(["signoff", "extract", "signoff/zam_slice4.toml", "zam_slice4"], cwd=ROOT, check=True)
    text = (ROOT / "build/extracted/zam_slice4.spice").read_text()
    wiring = [net_capacitance(text, "zam_slice4", net) for net in ("BL3", "BLB3")]
    expected = ARRAY_WIRE + sum(wiring) / 2
    print(f"slice wiring BL3 {wiring[0] * 1e15:.2f} fF, BLB3 {wiring[1] * 1e15:.2f} fF")
    for path in ("spice/zam_readpath.spice", "spice/zam_sram16x16.spice"):
        assert replica_capacitance(path) == pytest.approx(expected, abs=0.5e-15), path
