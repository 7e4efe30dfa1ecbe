# ZamSenseMacro build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/zamsense.toml
CELLS := zam_bitcell zam_precharge zam_wdrv zam_sa zam_dout zam_wldrv zam_rowdec zam_replica zam_header
SEQUENCES := $(wildcard benches/sequences/*.seq)

.PHONY: all netlists stimulus proof test signoff sweep-power-up clean

all: netlists stimulus

# leaf cells from xschem
netlists: $(CELLS:%=build/cells/%.spice) spice/zam_array.spice

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cells.sh
	scripts/netlist_cells.sh $*

build/cells/zam_rowdec.spice: cells/zam_inv.sch cells/zam_nand2.sch cells/zam_nand3.sch

# generated netlists and stimuli, committed beside their scripts
spice/zam_array.spice: scripts/make_array.py
	$(PYTHON) scripts/make_array.py $@

stimulus: $(SEQUENCES:benches/sequences/%.seq=benches/stimulus/%.spice)

benches/stimulus/%.spice: benches/sequences/%.seq scripts/make_stimulus.py
	$(PYTHON) scripts/make_stimulus.py $<

# typical pattern proof
proof: all
	$(SIGNOFF) sim $(CONFIG) proof --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# power-up at every corner and both temperature ends, outside CI (about 35 CPU minutes)
sweep-power-up: all
	$(PYTHON) scripts/sweep_power_up.py --output doc/sweeps/power_up.md

clean:
	rm -rf build
