"""Wiring sums of the replica and data bitlines."""

import pytest

from zamsense import bitline_cap

NETLIST = """* two cells
.subckt zam_replica RBL RBLB VSS
C0 RBL VSS 2f
C1 RBLB RBL 500a
.ends
.subckt zam_replica_column RBL RBLB VSS
C0 RBL VSS 1.5f
C1 RBLB VSS 1f
.ends
"""


def test_sums_each_cell_apart():
    totals = bitline_cap.net_capacitance(NETLIST)
    print("totals", {cell: dict(nets) for cell, nets in totals.items()})
    assert totals["zam_replica"]["RBL"] == pytest.approx(2.5e-15)
    assert totals["zam_replica_column"]["RBL"] == pytest.approx(1.5e-15)
    assert bitline_cap.line_capacitance(totals, bitline_cap.REPLICA) == pytest.approx(4e-15)


def test_a_missing_piece_is_an_error():
    totals = bitline_cap.net_capacitance(NETLIST)
    with pytest.raises(bitline_cap.NetlistError):
        bitline_cap.line_capacitance(totals, bitline_cap.DATA)


def test_units():
    assert bitline_cap.farads("12a") == pytest.approx(12e-18)
    assert bitline_cap.farads("1.2e-16") == pytest.approx(1.2e-16)
    with pytest.raises(bitline_cap.NetlistError):
        bitline_cap.farads("3x")
