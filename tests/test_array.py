"""Generated strip netlist tests."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_writer():
    spec = importlib.util.spec_from_file_location("make_array", ROOT / "scripts" / "make_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_strip_is_current():
    print("comparing spice/zam_strip4.spice with a fresh generation")
    assert (ROOT / "spice" / "zam_strip4.spice").read_text() == load_writer().strip_text()


def test_strip_holds_every_cell_once():
    print("counting the strip's bitcells")
    text = load_writer().strip_text()
    cells = [line.split()[0] for line in text.splitlines() if line.endswith(" zam_bitcell")]
    assert len(cells) == len(set(cells)) == 16 * 4 + 4
    assert "xr15c3 BL3 BLB3 WL15 VDD VSS zam_bitcell" in text
    assert "xd3 dl3 dr3 RWL VDD VSS zam_bitcell" in text
