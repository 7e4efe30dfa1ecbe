"""Bitline coupling balance tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "coupling"

spec = importlib.util.spec_from_file_location("coupling", ROOT / "scripts" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def rows_by_pair(path):
    return {(column, net_bl): (c_bl, c_blb) for column, net_bl, _, c_bl, c_blb in coupling.table(coupling.read_couplings(path))}


def test_amplifier_pairs():
    print("reading the hand-written amplifier")
    rows = rows_by_pair(CASES / "amplifier.spice")
    assert rows[("", "SAE")] == pytest.approx((0.15, 0.30), abs=1e-9)
    # two cards between BL and x1 add up; BL's x1 pairs with BLB's x2
    assert rows[("", "x1")] == pytest.approx((0.50, 0.10), abs=1e-9)
    assert rows[("", "outn")] == pytest.approx((0.20, 0.21), abs=1e-9)
    assert rows[("", "tail")] == (0.0, 0.0)


def test_slice_columns():
    print("reading the hand-written slice")
    rows = rows_by_pair(CASES / "slice.spice")
    assert rows[("0", "x1")] == pytest.approx((0.2, 0.2), abs=1e-9)
    assert rows[("1", "tail")] == pytest.approx((0.1, 0.4), abs=1e-9)
    assert rows[("0", "PCHB")] == pytest.approx((0.23, 0.24), abs=1e-9)


def test_balance_limits():
    print("judging balance")
    assert coupling.balanced(0.30, 0.21, 0.1, 0.2)
    assert coupling.balanced(1.00, 0.85, 0.1, 0.2)
    assert not coupling.balanced(0.50, 0.10, 0.1, 0.2)
    assert not coupling.balanced(0.10, 0.40, 0.1, 0.2)


def test_exit_status(capsys):
    print("running the command")
    assert coupling.main([str(CASES / "slice.spice"), "--limit-ff", "0.1", "--limit-share", "0.2"]) == 1
    assert "1 unbalanced pairs" in capsys.readouterr().out
    assert coupling.main([str(CASES / "amplifier.spice")]) == 0


@pytest.mark.parametrize("name, message", [
    ("no_capacitor.spice", "no capacitor cards"),
    ("garbled.spice", "unreadable capacitance"),
    ("short_card.spice", "short capacitor card"),
    ("no_bitlines.spice", "no BL and BLB"),
])
def test_bad_netlists(name, message):
    print(f"reading {name}")
    with pytest.raises(ValueError, match=message):
        coupling.table(coupling.read_couplings(CASES / name))


def test_missing_file():
    with pytest.raises(OSError):
        coupling.read_couplings(CASES / "absent.spice")


def test_neighbour_couplings_of_a_strip():
    print("reading the hand-written strip")
    rows = {(line, neighbour): (c_pair, line_total)
            for _, line, neighbour, c_pair, line_total in coupling.neighbour_table(coupling.read_couplings(CASES / "strip.spice"))}
    # two cards between BLB0 and BL1 add up; a bitline's own pair is no neighbour
    assert rows[("BLB0", "BL1")] == pytest.approx((0.4, 10.002), abs=1e-9)
    assert rows[("BL1", "BLB0")] == pytest.approx((0.4, 9.91), abs=1e-9)
    assert rows[("BLB1", "BL2")] == pytest.approx((0.6, 9.6), abs=1e-9)
    assert ("BL0", "BLB0") not in rows
    # the outer columns have a neighbour on one side only
    assert {neighbour for line, neighbour in rows if line == "BL0"} == {"BL1", "BLB1"}
    assert {neighbour for line, neighbour in rows if line == "BL1"} == {"BL0", "BLB0", "BL2", "BLB2"}


def test_neighbour_limit(capsys):
    print("judging the neighbours' shares")
    assert coupling.main([str(CASES / "strip.spice"), "--neighbours", "--limit-neighbour", "0.05"]) == 1
    assert "2 couplings over 5%" in capsys.readouterr().out
    assert coupling.main([str(CASES / "strip.spice"), "--neighbours", "--limit-neighbour", "0.07"]) == 0
    assert "largest share: BLB1 to BL2, 6.25%" in capsys.readouterr().out


def test_neighbours_need_numbered_columns():
    with pytest.raises(ValueError, match="no numbered columns"):
        coupling.neighbour_table(coupling.read_couplings(CASES / "amplifier.spice"))
