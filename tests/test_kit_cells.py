"""Kit standard cells in the macro's netlists, against the sign-off configuration.

The kit's SPICE for its standard cells carries no junction areas and no
wiring, so every kit cell that a level of the macro instantiates must be
simulated from the kit's layout, extracted.
"""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "zamsense.toml"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def used_kit_cells():
    """Kit cells instantiated by the SPICE levels and the leaf schematics."""
    found = set()
    for path in [*(ROOT / "spice").glob("*.spice"), *(ROOT / "cells").glob("*.sch")]:
        for line in path.read_text().splitlines():
            if not line.lstrip().startswith("*"):
                found |= set(KIT_CELL.findall(line))
    return found


def unextracted(config_text, cells):
    """The cells that the configuration does not simulate from their extracted layouts."""
    entries = {entry["name"]: entry for entry in tomllib.loads(config_text).get("cell", [])}
    return sorted(cell for cell in cells
                  if entries.get(cell, {}).get("parasitics") != "c"
                  or not entries[cell].get("schematic", "").endswith("sky130_fd_sc_hd.spice"))


def test_control_uses_kit_cells():
    print(f"kit cells in the macro: {sorted(used_kit_cells())}")
    assert "sky130_fd_sc_hd__dlygate4sd3_1" in used_kit_cells()


def test_every_kit_cell_is_extracted():
    assert unextracted(CONFIG.read_text(), used_kit_cells()) == []


def test_a_missing_entry_is_found():
    text = CONFIG.read_text()
    entry = ('[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\n'
             'schematic = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"\nparasitics = "c"\n')
    assert entry in text
    assert unextracted(text.replace(entry, ""), used_kit_cells()) == ["sky130_fd_sc_hd__inv_1"]
    assert unextracted(text.replace(entry, entry.replace('parasitics = "c"\n', "")), {"sky130_fd_sc_hd__inv_1"}) \
        == ["sky130_fd_sc_hd__inv_1"]
