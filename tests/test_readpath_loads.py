"""The read path's shared-line wiring against the drawn cells' extractions."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coupling"
spec = importlib.util.spec_from_file_location("readpath_loads", ROOT / "scripts" / "readpath_loads.py")
readpath_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readpath_loads)


def test_wiring_of_known_cells(tmp_path):
    print("reading two small extractions")
    (tmp_path / "zam_strip4.spice").write_text(".subckt zam_strip4 WL15 RWL BL3 VSS\nC0 WL15 VSS 2f\nC1 WL15 BL3 0.5f\n"
                                               "C2 RWL VSS 1f\n.ends\n")
    (tmp_path / "zam_slice4.spice").write_text(".subckt zam_slice4 SAE PCHB WDEN VSS\nC0 SAE VSS 4f\nC1 PCHB VSS 1f\n"
                                               "C2 WDEN SAE 0.25f\n.ends\n")
    loads = readpath_loads.wiring(tmp_path)
    # three other strips and slices, every card on the net
    assert loads["WL15"] == pytest.approx(7.5e-15)
    assert loads["RWL"] == pytest.approx(3e-15)
    assert loads["SAE"] == pytest.approx(12.75e-15)
    assert loads["WDEN"] == pytest.approx(0.75e-15)
    written = tmp_path / "loads.spice"
    written.write_text(readpath_loads.netlist_text(loads))
    assert readpath_loads.committed(written) == pytest.approx(loads)


def test_missing_extraction_fails(tmp_path):
    done = subprocess.run([sys.executable, "scripts/readpath_loads.py", str(tmp_path), str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "no extraction" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_committed_loads_match_the_extractions():
    print("extracting the strip and the slice")
    done = subprocess.run(["signoff", "extract", "signoff/zamsense.toml", "zam_strip4", "zam_slice4"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    check = subprocess.run([sys.executable, "scripts/readpath_loads.py", "build/extracted", "spice/zam_readpath_loads.spice",
                            "--check"], cwd=ROOT, capture_output=True, text=True)
    print(check.stdout)
    assert check.returncode == 0, check.stdout + check.stderr
