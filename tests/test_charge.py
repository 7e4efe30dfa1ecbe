"""Read-charge deck against the macro's top."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import make_charge_deck  # noqa: E402


def test_committed_deck_is_fresh(tmp_path):
    print("writing the read-charge deck from the top")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "make_charge_deck.py"), str(tmp_path / "deck.sp")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    committed = ROOT / "benches" / "charge" / "read_charge.sp"
    assert (tmp_path / "deck.sp").read_text() == committed.read_text(), "run scripts/make_charge_deck.py"


def test_every_block_has_its_source():
    text = make_charge_deck.charge_deck(make_charge_deck.TOP.read_text())
    for group, _ in make_charge_deck.GROUPS:
        assert f"rcharge_{group} vddp vddp_{group} 0.1" in text
    assert "rcharge_array VDD vdd_core 0.1" in text
    # no block is left on the shared VDDP but the header
    instances = [line for line in text.splitlines() if line.startswith("x") and " vddp " in f" {line} "]
    assert [line.split()[0] for line in instances] == ["xheader"]


def test_top_without_a_block_fails():
    top = make_charge_deck.TOP.read_text()
    broken = "\n".join(line for line in top.splitlines() if not line.startswith("xrowdec") and not
                       (line.startswith("+") and "zam_rowdec" in line))
    try:
        make_charge_deck.charge_deck(broken)
    except ValueError as error:
        assert "decoder" in str(error)
    else:
        raise AssertionError("a top without its decoder gave a deck")
