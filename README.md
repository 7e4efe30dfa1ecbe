# ZamSenseMacro

ZamSenseMacro is a 16-word by 16-bit 6T SRAM hard macro on SKY130 that holds per-column defect and offset flags in an image sensor. It has one clocked port, no column multiplexer, a single 1.8 V supply (1.62 to 1.98 V, -20 to 85 C) and a power-down mode in which a PMOS header cuts off the periphery while the array keeps its data. Reads are self-timed by a replica bitline, and StrongARM sense amplifiers sit directly on the bitlines.

The flag workload reads '0' far more often than '1', so the sense amplifiers age unevenly. The macro's sense path is checked by workload-aware BTI analysis: a read workload gives each sense-amplifier transistor's stress duty factor from simulation, a 30 mV end-of-life threshold budget is scaled by that duty factor, and an aged netlist carries the shifts. The aged amplifier must still resolve the farthest cell's read.

```
 VDD (always on) ──┬──────────────────────────────────────────────────────────────┐
                   │ header: soft-start PMOS, VDDP discharge NMOS, HOLD detector  │
 PD ───────────────┤ HOLD = PD or VDDP low ──► WL and RWL pull-downs, Q clamps, control reset
                   ▼ VDDP (periphery)                                             ▼
 CLK CE WE A ─► control ──► row decoder ──► WL drivers ──► 16x16 array ──► replica column
                   ▲                                        │ BL/BLB x16         │ RBL
                   └───────────── SAE ◄── detector ◄─────────────────────────────┘
 D[15:0] ─► 4 slices of 4 columns: precharge, write driver, StrongARM SA ─► output driver ─► Q[15:0]
```

## Results

The figures below come from the whole `signoff run -j 7 signoff/zamsense.toml` that `.ci/run` made on a clean clone on 2026-12-24, at the commit before the one that wrote them here. That sign-off took 1,882 s of wall time on 8 cores (the whole of `.ci/run` 2,004 s, over the 30-minute aim; see Run time), and ended SIGNOFF PASS, with no open item in `signoff/pending`. Every bench that holds the slice's devices simulates the extracted slice (amplifier, precharge and write driver drawn and extracted, capacitance only), and the other cells (bitcell, decoder, wordline drivers, control, replica path, header, output drivers) their schematics. The worst value over the row's corners is given. The datasheet, `doc/datasheet.md`, gives the same figures with the macro's timing and its plots.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Pattern proof, bits read back (typical) | at least 768 bits | 768 bits | tt | extracted slice |
| Pattern proof, bits read back | at least 768 bits | 768 bits | tt, ss, ff, sf and fs | extracted slice |
| Read access time, CLK to Q, 10 fF on each output | at most 5 ns | 2.029 ns | ss, 1.62 V, -20 C | extracted slice |
| Bitline differential at sense enable, mean minus 3 sigma | at least 0 mV | 159.6 mV | ss, -20 C, 20 samples | extracted slice |
| The same, at the smallest split of the sweep | at least 91.5 mV (aged requirement) | 156.4 mV | fs, 85 C, 20 samples | extracted slice |
| Split at SAE in the macro, farthest column | at least 91.5 mV | 303.3 mV | fs, 85 C | extracted slice |
| Sense amplifier offset sigma, untrimmed | (term of the margin) | 13.84 mV | ss, 100 samples | extracted amplifier |
| Aged systematic offset of the sense amplifier | (term of the margin) | 6.96 mV | ss, -20 C | extracted amplifier |
| Sense margin, differential minus aged offset minus 6 sigma | at least 0 mV | 69.6 mV | goal of the three rows above | |
| The same less the guard of 38 mV, at the smallest split | at least 0 mV | 28.4 mV | goal | |
| Aged 6-sigma read of the farthest cell, both data values | 2 reads | 2 reads | ss and fs, -20 and 85 C | extracted slice |
| Aged read, SAE to decision against SAE to precharge | at least 100 ps apart | 1,786.8 ps | fs, 85 C | extracted slice |
| Read SNM at 1.62 V, mean | at least 40 mV | 346.0 mV | sf, 85 C, 40 samples | schematic |
| Read SNM at 1.62 V, sigma | at most 192.5 mV | 14.44 mV | fs, -20 C, 40 samples | schematic |
| Read SNM, mean minus 4 sigma | at least 40 mV | 288.2 mV | goal over every corner | schematic |
| Aged sense delay rise | at most 15 % (stretch 8 %) | 0.746 % | ss, -20 C | extracted amplifier |
| Wake-up, PD falling to first valid data | at most 60 ns | 41.79 ns | ss, -20 C | extracted slice |
| Settling after PD falls, a third of the wait to the second edge | at most 13.2 ns | 8.98 ns | ss, 85 C | extracted slice |
| Power-down current, data retained | at most 5 uA (stretch 2 uA) | 0.996 uA | ff, 1.98 V, 85 C | extracted slice |
| Average supply current, continuous reads at 50 MHz | at most 200 uA | 167.7 uA | tt | extracted slice |
| Power-up from VDD at 0 V, bits read back | at least 64 bits | 64 bits | fs, 85 C and sf, -20 C | extracted slice |
| HOLD release above a periphery PMOS's conduction | at least 150 mV | 207.1 mV | ss, -20 C | schematic |
| HOLD release level | at most 0.85 VDD | 0.682 VDD | sf, -20 C | schematic |
| Model against transistors, access time error | at most 10 % | 3.63 % | ss (every corner, 0.15 to 3.63 %) | model against the read path with the extracted slice |
| Sequencer bench around the model, failed checks | 0 | 0 | Icarus, model at ss | model |
| Sequencer reset test, unknown outputs | 0 | 0 | Icarus | RTL |
| Sequencer through the stock flow, routing violations | 0 | 0 | sky130hd, routed | routed layout |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1355 ns | hold at the fast corner | routed layout |

The slice's own sign-off, `signoff run signoff/zam_slice4.toml` in the same CI run, ended SIGNOFF PASS in 8 s: zero DRC errors and an LVS match in all four drawn cells, the planted layout fault caught, a sense delay of 0.176 ns at ss (at most 0.3 ns) and a precharge restore of 0.798 ns at ss (at most 2 ns), both on the extraction.

The three planted faults of the macro's configuration were caught in the same run: the header's sense NMOS at a tenth of its length fails `hold_release_level`; the replica cells' pass gates at the pull-down's size fire SAE early, which moves the model's wordline-to-SAE delay (0.137 to 0.108 ns at ss, from its control block bench) and fails `sense_bl_diff_required` (76.1 mV against 91.5 mV at fs and 85 C); and the sequencer's wake-up count one edge long, the review's case R13, fails `sequencer_bench_failures`.

### Behavioural model against the transistors

`model/zam_sram16x16.sv` is a real-number SystemVerilog model (`model/README.md`). The `model` bench simulates its block benches at each corner (the control block, the read path's core with its slice and no output driver, for CLK to the wordline and the wordline to SAE, the farthest column with the extracted slice for the bitline split and the amplifier's delay, the output driver into 10 and 30 fF, and the header), writes the parameter file, runs the model in Icarus on the access bench's reads, and times the transistor read path with the extracted slice reading the farthest cell with Q moving both ways. The read path has the macro's control, decoder, row 15, the farthest column, the replica path, one slice and one output driver; it is about 2% faster than the whole macro, whose 16 outputs switch together on the header's VDDP.

| Corner | Model | Read path (transistors) | Error | Macro, `access` bench at the same temperature |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.263 ns | 1.279 ns | 1.26 % | 1.298 ns at -20 C, 1.317 ns at 85 C (no run at 27 C) |
| ss, 1.62 V, -20 C | 1.926 ns | 1.999 ns | 3.63 % | 2.029 ns |
| ff, 1.98 V, 85 C | 0.954 ns | 0.956 ns | 0.15 % | 0.977 ns |
| sf, 1.62 V, 85 C | 1.516 ns | 1.556 ns | 2.55 % | 1.592 ns |
| fs, 1.62 V, -20 C | 1.575 ns | 1.601 ns | 1.59 % | 1.646 ns |

The model, the read path and the macro come from the same CI run. The slower read is a read of 0 (Q falling) at every corner, in the model and on the read path. The sequencer bench reads the model's parameter file of ss, `model/zam_sram16x16_ss.params`, which the `model` bench wrote and which is committed with the command that made it.

### Wake-up sequencer

`logic/zam_wake_seq.sv` (`logic/README.md`) launches PD from a rising-edge flop, moves PD only at an edge where CE to the macro is low, and holds CE low with BUSY high at the edges before the second edge after PD falls, so that the first access is taken at that edge. WAKE_CYCLES = 2 comes from the settling row above: at 50 MHz the second edge comes 39.65 ns after PD falls, 4.4 times the slowest settling of 8.98 ns (ss, 85 C), and the first edge would come at 19.65 ns, 2.2 times it, under the margin of three times that the row holds. The `wake` bench's sequence is written from the sequencer's trace by `scripts/wake_trace.py`, and a test checks that the committed sequence matches it.

### Sense timing before and after the re-timing

The sense timing now follows from the aging analysis: SAE fires when the farthest cell's split covers the aged amplifier's requirement (aged offset plus six offset sigmas) and a guard, the wordline ends at SAE, and the precharge stays off until SAE falls. The design notes give the sizing passes.

| At ss, 1.62 V, -20 C unless named | First landing (schematic) | Now (extracted slice) |
|---|---|---|
| CLK to wordline | 1.13 ns | 1.063 ns |
| Wordline to SAE | 0.42 ns | 0.185 ns |
| SAE to Q | 0.66 ns | 0.781 ns |
| Access time | 2.217 ns | 2.029 ns |
| Split at SAE in the macro, farthest column | 1.37 V | 380.4 mV |
| Wordline on after SAE | 1.6 ns | 0.964 ns |
| Split at SAE on the read path, mean minus 3 sigma | 899.9 mV | 159.6 mV |
| Amplifier offset sigma, 100 samples | 9.46 mV | 13.84 mV |
| Aged requirement (aged offset plus six sigma) | 84.7 mV | 91.5 mV |
| Average read current, tt | 160.5 uA | 167.7 uA |

The first landing's access time, split on the read path and read current come from its CI run, and its parts of the access time, split in the macro and wordline time from the review of the first working macro, all on the schematic. The access bench of that run took steps of up to 0.1 ns through each read, which read the split up to a quarter high and the access time up to 8% high (design notes, "The access bench's sense timing followed the time step"). The new figures come from this CI run's `access`, `sense_margin`, `sa_offset`, `sense_aging` and `read_current` benches. The design notes give why the offset sigma rose on the extraction.

The read current rose by 7.2 uA, although the bitlines of the farthest column now split about a quarter as far at SAE. Its parts have not been broken down yet.

## Slice layout

![Slice layout](doc/slice_layout.png)

`layout/zam_slice4.tcl` draws the four-column periphery slice in Magic at a 6.0 um column pitch: in each column the precharge and equalize, the write driver and the StrongARM amplifier, whose input pair and latch pair are common-centroid quads. Each bitline's coupling to SAE and to the amplifier's inner nets equals the other bitline's coupling to the mirror net within 0.1 fF. `make layout` builds it, `make plot` draws the picture, and `layout/README.md` gives its design, ports and figures. The replica bitline carries the extracted wiring of the farthest column's bitlines (5.3 fF) beside the array's 6 fF.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on. Feeds the array, the header, HOLD, the pull-downs and the clamps |
| CLK | input | 50 MHz. A rising edge with CE high starts one access |
| CE | input | Access enable, sampled at the rising edge of CLK |
| WE | input | Write when high, read when low, sampled with CE |
| A[3:0] | input | Word address, sampled with CE |
| D[15:0] | input | Write data, sampled with CE |
| Q[15:0] | output | Read data, held until the next read, clamped low while HOLD is high |
| PD | input | Power-down when high. Launch it from a rising-edge flop on CLK and change it only at an edge where CE is low. Take the first access after PD falls at the second rising edge |

VDDP and HOLD are internal. Benches probe them as `xdut.vddp` and `xdut.hold`.

## Running it

You need ngspice, xschem, Magic, Icarus Verilog (`iverilog`, `vvp`), the OpenROAD flow scripts under `FLOW_HOME` with their Yosys and OpenROAD, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for the plots), and `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. An item not met stands in `signoff/pending` with its reason.

The main job writes and reads the checkerboard and its inverse across one power-down and wake, at the typical corner:

```
make proof
```

The tests build the netlists from source and run pytest:

```
make test
```

`make signoff` runs the whole sign-off (150 to 190 CPU minutes, see Run time), and `.ci/run` does all three after installing what it needs. The sequencer's bench and its flow run alone with `python3 -m zamsense.sequencer` and `python3 -m zamsense.sequencer_flow`, and the model on any bench sequence with `python3 -m zamsense.model_sim PARAMS SEQUENCE`.

The records that CI does not make are `make` targets, and their results are committed under `doc/sweeps/`:

| Target | What it runs |
|---|---|
| `make sweep-sense-margin` | The split at SAE on the read path, 20 samples at every corner and both temperature ends |
| `make sweep-power-up` | The power-up from VDD at 0 V at every corner and both temperature ends |
| `make crossings` | Each block's shortest bench at the crossings of the ranges (see `doc/crossings.md`) |
| `make sweep-access` | The macro's access time at ss and ff over 1.62, 1.8 and 1.98 V and -20, 27 and 85 C |
| `make setup-hold` | The setup and hold of CE, WE, A and D, and PD's hold after an access edge, at ss, tt and ff |
| `make plot-runs` | The runs behind the datasheet's plots (SNM samples, the aging bench at ss, the wake at ss), recorded under `doc/plots/` |
| `make plots` | The datasheet's plots from the records (`doc/plots/README.md`) |

## Run time

The table gives the time of each bench's runs in the CI run of 2026-12-24 that made the figures above, on the extracted slice. Each ngspice run is single-threaded on one of the cores, so its elapsed time, from the writing of its deck (or the command's start) to the last line of its log, stands for its CPU time. The seconds per run are the mean over the bench's runs in the sign-off, at all their corners, temperatures and samples.

| Bench | Runs in the sign-off | Seconds per run | Minutes in the sign-off |
|---|---|---|---|
| proof | 5 (every corner) | 674 | 56.1 |
| wake | 10 (every corner, -20 and 85 C) | 194 | 32.3 |
| sense_aging | 4 (ss and fs, -20 and 85 C) | 415 | 27.7 |
| access | 10 (every corner, -20 and 85 C) | 146 | 24.4 |
| sense_margin | 40 (ss at -20 C and fs at 85 C, 20 samples) | 18.3 | 12.2 |
| model | 5 (every corner) | 99 | 8.3 |
| power_up | 2 (fs at 85 C, sf at -20 C) | 229 | 7.6 |
| pd_current | 1 (ff) | 321 | 5.4 |
| snm | 400 (every corner, -20 and 85 C, 40 samples) | 0.8 | 5.2 |
| sa_offset | 100 (ss, 100 samples) | 2.0 | 3.4 |
| read_current | 1 (tt) | 136 | 2.3 |
| sequencer_flow | 1 (the flow on 2 cores) | 83 | 1.4 |
| hold_trip | 10 (every corner, -20 and 85 C) | 0.9 | 0.2 |
| sequencer_bench | 1 (Icarus) | 0.1 | 0.0 |
| total | | | 186 |

The planted faults add 180 s of wall time: the header fault reruns `hold_trip`, the replica fault `sense_margin` at fs and 85 C (20 samples), and the sequencer fault its bench.

The macro benches take a largest step of 2 ns, with breakpoints every 250 ps across each VDDP ramp and, in the access bench, every 50 ps through each read (design notes, "A long time step flipped bitcells in the wake bench" and "The access bench's sense timing followed the time step"). With the former largest step of 0.1 ns throughout, one run at tt took 1,294 s (proof), 163 s (access), 297 s (wake), 636 s (pd_current) and 226 s (read_current).

`.ci/run` signs off seven runs at once on the 8 cores. Each ngspice run holds the kit's models, 1.2 GB for a block and 2.4 GB for the macro, and the aged cycles of `sense_aging`, five read paths in one deck, hold 3.9 GB; eight runs at once overran the machine's 24 GB in a CI run that shared it with a setup-and-hold sweep, and the kernel killed an aged-cycles run. With seven, the CI run above peaked at 20.1 GB in use (sampled every 15 s). It took 1,882 s for the macro's sign-off, 7 s for the slice's and 98 s for the tests, 2,004 s in all: over the 30-minute aim. The run before it, on the same benches except a smaller control block in the `model` bench (58.7 s a run), took 1,530 s for the macro's sign-off and 1,666 s in all, with 152 CPU minutes against 186 here; every bench's runs took 20 to 40% longer in the later run, on the same machine with nothing else of the project running. The aged reads and the power-up start only after the locked rows' runs (sense_aging from 13 minutes in), so the sign-off ends on their tail; starting them first, or splitting the aged cycles' five read paths into shorter runs, is the next step to bring the CI back under 30 minutes with margin.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols, each size with its reason |
| `spice/` | The levels above the cells: array (written by `scripts/make_array.py`), control, slice, read path and macro top |
| `layout/` | The Magic script of the slice and its guide |
| `benches/` | ngspice decks of the benches, their cycle sequences and generated stimuli, the aging decks, the slice's decks and the crossing configurations |
| `aging/` | The flag workload |
| `model/` | The behavioural SystemVerilog model of the macro, its access testbench, the slow corner's parameter file and its guide |
| `logic/` | The wake-up sequencer, its self-checking bench, its reset test, the trace bench of the `wake` sequence and its guide |
| `flow/` | The sequencer's setup for the kit's stock OpenROAD flow (sky130hd) and its slack script |
| `zamsense/` | Measurements, the duty-factor measurement, the aged-netlist generator, the model bench and the sequencer's command benches |
| `scripts/` | Generators of the array netlist and the stimuli, the sweeps, the layout plot and the bitline coupling table |
| `signoff/` | The sign-off configurations of the macro and the slice, the locked limits and the pending list |
| `doc/` | The datasheet, the design review, the design notes, the crossing runs, the recorded sweeps and the plots |
