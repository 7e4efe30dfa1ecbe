# ZamSenseMacro build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/zamsense.toml
CELLS := zam_bitcell zam_precharge zam_wdrv zam_sa zam_dout zam_wldrv zam_rowdec zam_replica zam_header
SEQUENCES := $(wildcard benches/sequences/*.seq)

PYTHON_EXE ?= python3
JOBS ?= 2

.PHONY: all netlists stimulus layout plot proof test signoff clean

all: netlists stimulus layout benches/charge/read_charge.sp

# leaf cells from xschem
netlists: $(CELLS:%=build/cells/%.spice) spice/zam_strip4.spice

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cells.sh
	scripts/netlist_cells.sh $*

build/cells/zam_rowdec.spice: cells/zam_inv.sch cells/zam_nand2.sch cells/zam_rowenable.sch cells/zam_rowgate.sch

# generated netlists and stimuli, committed beside their scripts
spice/zam_strip4.spice: scripts/make_array.py
	$(PYTHON) scripts/make_array.py $@

stimulus: $(SEQUENCES:benches/sequences/%.seq=benches/stimulus/%.spice)

# read-charge deck, a copy of the top with a source on each block's supply
benches/charge/read_charge.sp: spice/zam_sram16x16.spice scripts/make_charge_deck.py
	$(PYTHON) scripts/make_charge_deck.py $@

benches/stimulus/%.spice: benches/sequences/%.seq scripts/make_stimulus.py
	$(PYTHON) scripts/make_stimulus.py $<

# slice and array layouts in Magic, into build/layout/CELL.mag and CELL.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := zam_precharge zam_wdrv zam_sa zam_slice4
ARRAY_CELLS := zam_bitcell zam_strip4 zam_replica_column

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(ARRAY_CELLS:%=build/layout/%.gds) build/layout/zam_replica.gds \
	build/layout/zam_core.gds

$(LAYOUT_CELLS:%=build/layout/%.gds) &: layout/zam_slice4.tcl layout/paint.tcl
	@command -v magic >/dev/null || { echo "make layout: Magic is not installed" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" -a -f "$(MAGICRC)" || { echo "make layout: no sky130A kit (PDK_ROOT is '$(PDK_ROOT)')" >&2; exit 1; }
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zam_slice4.tcl < /dev/null
	@for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || { echo "make layout: Magic wrote no $$cell.gds" >&2; exit 1; }; done

# after the slice, whose cells the replica periphery places
$(ARRAY_CELLS:%=build/layout/%.gds) &: layout/zam_array.tcl layout/paint.tcl $(LAYOUT_CELLS:%=build/layout/%.gds)
	@command -v magic >/dev/null || { echo "make layout: Magic is not installed" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" -a -f "$(MAGICRC)" || { echo "make layout: no sky130A kit (PDK_ROOT is '$(PDK_ROOT)')" >&2; exit 1; }
	rm -f $(ARRAY_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zam_array.tcl < /dev/null
	@for cell in $(ARRAY_CELLS); do test -s build/layout/$$cell.gds || { echo "make layout: Magic wrote no $$cell.gds" >&2; exit 1; }; done

# replica periphery, placing the slice's drawn cells
build/layout/zam_replica.gds: layout/zam_replica.tcl layout/paint.tcl $(LAYOUT_CELLS:%=build/layout/%.gds)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zam_replica.tcl < /dev/null
	@test -s $@ || { echo "make layout: Magic wrote no zam_replica.gds" >&2; exit 1; }

# core: the replica, the strips and the slices abutted
build/layout/zam_core.gds: layout/zam_core.tcl layout/paint.tcl build/layout/zam_replica.gds $(ARRAY_CELLS:%=build/layout/%.gds) \
		$(LAYOUT_CELLS:%=build/layout/%.gds)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zam_core.tcl < /dev/null
	@test -s $@ || { echo "make layout: Magic wrote no zam_core.gds" >&2; exit 1; }

# layout plots for the documents; the array's is the strip's lower left
# corner: the well-break row and rows 0 to 2 of columns 0 and 1
plot: doc/slice_layout.png doc/array_layout.png doc/core_layout.png

doc/slice_layout.png: build/layout/zam_slice4.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

doc/core_layout.png: build/layout/zam_core.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@ -13.5 -0.5 96.5 46

doc/array_layout.png: build/layout/zam_strip4.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@ -0.3 -0.1 12.3 5.75

# typical pattern proof
proof: all
	$(SIGNOFF) sim $(CONFIG) proof --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# Recorded sweeps outside CI
# The sense margin over every corner and both temperature ends shows where the
# row binds; the result is committed under doc/sweeps/.
SWEEP_CORNERS := tt,ss,ff,sf,fs

.PHONY: sweep-sense-margin
sweep-sense-margin: all
	mkdir -p build/sweep doc/sweeps
	$(SIGNOFF) sim $(CONFIG) sense_margin --corner $(SWEEP_CORNERS) --at temp=-20,85 -j $(JOBS) --out build/sweep/sense_margin | tee build/sweep/sense_margin.log
	{ echo "# sense_margin over every corner, from make sweep-sense-margin on $$(date -u +%F), extracted strip and slice"; \
	  grep -E '^(sense_margin|row) ' build/sweep/sense_margin.log; } > doc/sweeps/sense_margin.txt

# Each block's shortest bench at the crossings that the ranges allow: slow and
# cold, fast and hot at low supply, fs hot, sf cold, and the passives against
# the transistors. The log is committed as doc/sweeps/crossings.txt.
CROSSING_CASES := "--corner ss" "--corner ff --at vdd=1.62" "--corner fs --at temp=85" \
	"--corner sf --at temp=-20" "--corner ss_lowrc" "--corner ff_highrc"
CROSSING_BENCHES := hold_trip snm sense_margin
CROSSING_SLICE_BENCHES := sa_delay restore

.PHONY: crossings
crossings: all
	mkdir -p build/crossings doc/sweeps
	rm -f build/crossings/crossings.log
	for case in $(CROSSING_CASES); do \
	  echo "## signoff sim $$case" | tee -a build/crossings/crossings.log; \
	  $(SIGNOFF) sim benches/crossings/zamsense.toml $(CROSSING_BENCHES) $$case --samples 4 -j $(JOBS) \
	    --out build/crossings/zamsense | tee -a build/crossings/crossings.log; \
	  $(SIGNOFF) sim benches/crossings/zam_drawn.toml $(CROSSING_SLICE_BENCHES) $$case -j $(JOBS) \
	    --out build/crossings/zam_drawn | tee -a build/crossings/crossings.log; \
	done
	{ echo "# crossings, from make crossings on $$(date -u +%F)"; \
	  grep -E '^(##|[a-z_]+ [a-z_]+|row) ' build/crossings/crossings.log; } > doc/sweeps/crossings.txt

# The write margin over every corner and both temperature ends, with nominal
# devices, shows where its rows bind; the result is committed under doc/sweeps/.
.PHONY: sweep-write-margin
sweep-write-margin: all
	mkdir -p build/sweep doc/sweeps
	rm -f build/sweep/write_margin.status
	{ $(SIGNOFF) sim $(CONFIG) write_margin --corner $(SWEEP_CORNERS) --at temp=-20,85 --samples 0 -j $(JOBS) \
	    --out build/sweep/write_margin 2>&1; echo $$? > build/sweep/write_margin.status; } | tee build/sweep/write_margin.log
	{ echo "# write_margin over every corner with nominal devices, from make sweep-write-margin on $$(date -u +%F), extracted slice"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) write_margin --corner $(SWEEP_CORNERS) --at temp=-20,85 --samples 0 -j $(JOBS)"; \
	  grep -E '^write_margin |error|fail' build/sweep/write_margin.log; \
	  echo "# exit status $$(cat build/sweep/write_margin.status)"; } > doc/sweeps/write_margin.txt
	test "$$(cat build/sweep/write_margin.status)" = 0

# The power-up over every corner and both temperature ends shows where its row
# binds; the result is committed under doc/sweeps/.
.PHONY: sweep-power-up
sweep-power-up: all
	$(PYTHON) scripts/sweep_power_up.py --output doc/sweeps/power_up.md

# Access time over supply and temperature at the slow and fast corners, for
# the datasheet's plot. The log's figure and failure lines are committed as
# doc/sweeps/access.txt, which scripts/plot_access.py reads.
ACCESS_SWEEP := --corner ss,ff --at vdd=1.62,1.8,1.98 --at temp=-20,27,85

.PHONY: sweep-access
sweep-access: all
	mkdir -p build/plots doc/sweeps
	rm -f build/plots/access.status
	{ $(SIGNOFF) sim $(CONFIG) access $(ACCESS_SWEEP) -j $(JOBS) --out build/plots/access 2>&1; \
	  echo $$? > build/plots/access.status; } | tee build/plots/access.log
	{ echo "# access at ss and ff over supply and temperature, from make sweep-access on $$(date -u +%F), extracted slice"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) access $(ACCESS_SWEEP) -j $(JOBS) --out build/plots/access"; \
	  grep -E '^(access|row) |error|fail|withheld' build/plots/access.log; \
	  echo "# exit status $$(cat build/plots/access.status)"; } > doc/sweeps/access.txt
	test "$$(cat build/plots/access.status)" = 0

# Setup and hold of CE, WE, A and D against CLK, and the hold of PD after an
# access edge, at ss, tt and ff. The bench's figure lines and each corner's
# bisection results are committed as doc/sweeps/setup_hold.txt.
SETUP_HOLD_CORNERS := ss,tt,ff

.PHONY: setup-hold
setup-hold: all
	mkdir -p build/plots doc/sweeps
	rm -f build/plots/setup_hold.status
	{ $(SIGNOFF) sim benches/timing/zamsense.toml setup_hold --corner $(SETUP_HOLD_CORNERS) -j $(JOBS) \
	    --out build/plots/setup_hold 2>&1; echo $$? > build/plots/setup_hold.status; } | tee build/plots/setup_hold.log
	{ echo "# setup_hold at $(SETUP_HOLD_CORNERS), from make setup-hold on $$(date -u +%F); control and read path on the kit's models, extracted slice"; \
	  echo "# $(SIGNOFF) sim benches/timing/zamsense.toml setup_hold --corner $(SETUP_HOLD_CORNERS) -j $(JOBS) --out build/plots/setup_hold"; \
	  grep -E '^setup_hold |error|fail' build/plots/setup_hold.log; \
	  for corner in $$(echo $(SETUP_HOLD_CORNERS) | tr , ' '); do \
	    echo "## $$corner"; \
	    cat build/plots/setup_hold/spec/setup_hold/$$corner*/command.log 2>/dev/null \
	      | grep -E '^(settled|read [01] with PD low|setup of|hold of|PD after|setup_hold:)' \
	      || echo "no command.log for $$corner"; \
	  done; \
	  echo "# exit status $$(cat build/plots/setup_hold.status)"; } > doc/sweeps/setup_hold.txt
	test "$$(cat build/plots/setup_hold.status)" = 0

# The read current by block, from a sense resistor on each block's supply in
# a copy of the top, at the typical corner; the figure lines are committed as
# doc/sweeps/read_charge.txt.
.PHONY: read-charge
read-charge: all
	mkdir -p build/sweep doc/sweeps
	rm -f build/sweep/read_charge.status
	{ $(SIGNOFF) sim benches/charge/zamsense.toml read_charge --corner tt --out build/sweep/read_charge 2>&1; \
	  echo $$? > build/sweep/read_charge.status; } | tee build/sweep/read_charge.log
	{ echo "# read_charge at tt, from make read-charge on $$(date -u +%F), extracted core"; \
	  echo "# $(SIGNOFF) sim benches/charge/zamsense.toml read_charge --corner tt"; \
	  grep -E '^read_charge |error|fail' build/sweep/read_charge.log; \
	  echo "# exit status $$(cat build/sweep/read_charge.status)"; } > doc/sweeps/read_charge.txt
	test "$$(cat build/sweep/read_charge.status)" = 0

# Datasheet plots from the committed records under doc/sweeps/ and doc/plots/
# They need matplotlib (requirements.txt).
.PHONY: plots
plots:
	$(PYTHON) scripts/plot_access.py doc/sweeps/access.txt doc/plots/access.png
	$(PYTHON) scripts/plot_snm.py plot doc/plots/snm.csv doc/plots/snm.png
	$(PYTHON) scripts/plot_duty.py plot doc/plots/duty.txt doc/plots/duty.png
	$(PYTHON) scripts/plot_sense_delay.py plot doc/plots/sense_delay.csv doc/plots/sense_delay.png
	$(PYTHON) scripts/plot_wake.py plot doc/plots/wake.csv doc/plots/wake.png

# The runs behind the plots' records, outside CI, and the records they give
# (the access record comes from make sweep-access)
.PHONY: plot-runs
plot-runs: all
	$(SIGNOFF) sim $(CONFIG) snm --corner tt --samples 20 --at temp=27 --at vdd=1.62 -j 1 --out build/plots/snm
	$(SIGNOFF) sim $(CONFIG) snm --corner tt --samples 0 --at temp=27 --at vdd=1.62 -j 1 --out build/plots/snm_nominal
	$(SIGNOFF) sim $(CONFIG) sense_aging --corner ss --at temp=-20 -j 1 --out build/plots/sense_aging
	$(SIGNOFF) sim $(CONFIG) wake --corner ss --at temp=-20 -j 1 --out build/plots/wake
	$(PYTHON) scripts/plot_snm.py record build/plots/snm/spec/snm build/plots/snm_nominal/spec/snm doc/plots/snm.csv
	$(PYTHON) scripts/plot_duty.py record build/plots/sense_aging/spec/sense_aging/ss_temp_-20.0 doc/plots/duty.txt
	$(PYTHON) scripts/plot_sense_delay.py record build/plots/sense_aging/spec/sense_aging/ss_temp_-20.0 doc/plots/sense_delay.csv
	$(PYTHON) scripts/plot_wake.py record build/plots/wake/spec/wake/ss_temp_-20.0 doc/plots/wake.csv
