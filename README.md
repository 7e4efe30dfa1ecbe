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

The figures below come from the whole `signoff run -j 7 signoff/zamsense.toml` that `.ci/run` made on a clean clone, with an empty HOME, on 2026-12-26 at commit cdd30bd: the row decoder's group enables, the write delay started only by writes, the header's VDDP sense at half its current and the output driver's keeper cut while driven, on the read-current bench that reads words 0 and 15 in turn with the control's kit cells extracted. Its spec check ran 2,567 s on 8 cores and missed one row, the settling after a wake at ff (30.07 ns against 13.2 ns), which `signoff/pending` lists, so the sign-off ended SIGNOFF OPEN. Every other row, every goal and every planted fault passed. The worst value over the row's corners is given. The netlist column says what was simulated: the macro benches simulate the core's flat extraction (the replica column and periphery, the four strips and the four slices, drawn and extracted with their capacitance), the control's kit cells from the kit's layouts, extracted, and the schematics of the cells not yet drawn (header, control, decoder, wordline drivers, output drivers); the read-path benches simulate one extracted strip, the extracted replica column and periphery and one extracted slice.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Pattern proof, bits read back (typical) | at least 768 bits | 768 bits | tt | extracted core |
| Pattern proof, bits read back | at least 768 bits | 768 bits | tt, ss, ff, sf and fs | extracted core |
| Read access time, CLK to Q, 10 fF on each output | at most 5 ns (aim 1.5 ns at ss) | 1.188 ns | ss, 1.62 V, -20 C | extracted core |
| Wordline on after SAE (project row) | at most 0.25 ns | 0.2428 ns | ss, -20 C (0.2343 ns at most elsewhere) | extracted core |
| Other wordlines during a read, across every address bit (project row) | at most 160 mV | 16.6 mV | ff, 85 C | extracted core |
| Bitline differential at sense enable, mean minus 3 sigma | at least 0 mV | 288.7 mV | ss, -20 C, 20 samples | extracted strip and slice |
| The same, at the smallest split of the sweep | at least 197.3 mV (sized requirement and guard) | 217.8 mV | fs, 85 C, 20 samples | extracted strip and slice |
| Split at SAE in the macro, farthest column | at least 0 mV (goal: the requirement) | 447.5 mV | fs, 85 C | extracted core |
| Sense amplifier offset sigma, untrimmed | (term of the margin) | 15.19 mV (15.81 mV at fs, 85 C) | ss, 100 samples | extracted amplifier in the extracted strip's column |
| Aged systematic offset of the sense amplifier | (term of the margin) | 8.18 mV (10.13 mV at 85 C) | ss, -20 C | extracted amplifier |
| Aged requirement, larger aged offset plus six larger sigmas | (goal, computed) | 105.0 mV | | |
| Sense margin, differential minus aged offset minus 6 sigma | at least 0 mV | 189.3 mV | goal of the locked rows | |
| The split at fs and 85 C less the requirement and the guard of 104 mV | at least 0 mV | 8.8 mV | goal | |
| Aged 6-sigma read of the farthest cell, both data values (16 mV sigma) | 2 reads | 2 reads | ss and fs, -20 and 85 C | extracted strip and slice cells |
| Aged read, SAE to decision against SAE to precharge | at least 100 ps apart | 1,679.8 ps | fs, 85 C | the same |
| Read SNM at 1.62 V, mean | at least 40 mV | 351.7 mV | sf, 85 C, 40 samples | extracted bitcell |
| Read SNM at 1.62 V, sigma | at most 192.5 mV | 17.79 mV | ss, 85 C, 40 samples | extracted bitcell |
| Aged sense delay rise | at most 15 % (stretch 8 %) | 0.799 % | ss, -20 C | extracted amplifier |
| Wake-up, PD falling to first valid data | at most 60 ns | 40.91 ns | ss, -20 C | extracted core |
| Settling after PD falls, a third of the wait to the second edge (project row) | at most 13.2 ns | 30.07 ns at ff, missed (pending); 9.07 ns at the other corners | ff, 85 C | extracted core |
| Power-down current, data retained | at most 5 uA (stretch 2 uA) | 1.121 uA | ff, 1.98 V, 85 C | extracted core |
| VDDP over the power-down current's window (project row) | at most 0.1 VDD | 0.0152 VDD | ff | extracted core |
| Average supply current, continuous reads at 50 MHz, words 0 and 15 in turn (every address and Q bit moving) | at most 200 uA (aim 120 uA) | 189.6 uA | tt | extracted core |
| Power-up from VDD at 0 V, bits read back | at least 64 bits | 64 bits | fs, 85 C and sf, -20 C | extracted core |
| HOLD release above a periphery PMOS's conduction | at least 150 mV | 217.1 mV | ss, -20 C | schematic header |
| HOLD release level | at most 0.85 VDD | 0.712 VDD | sf, -20 C | schematic header |
| Write trip voltage of the farthest cell, wordline at VDD, mean minus 4 sigma | at least 0.1 VDD (0.162 V) | 0.181 V | fs, 85 C, 20 samples (0.220 V at fs, -20 C; 0.477 V at ff, 85 C against 0.198 V) | extracted strip and slice |
| Write pulse (mean minus 4 sigma) less twice the flip time (mean plus 4 sigma) | at least 0 ns | 1.764 ns | ff, 85 C, 20 samples (2.945 ns at fs, -20 C) | extracted strip and slice |
| Model against transistors, access time error | at most 10 % | 1.28 % (0.07 to 1.28 % at the five corners; against the macro's `access` 7.1 to 9.8 %, below) | tt | model against the read path |
| Sequencer bench around the model, failed checks | 0 | 0 | Icarus, model at ss | model |
| Sequencer reset test, unknown outputs | 0 | 0 | Icarus | RTL |
| Sequencer through the stock flow, routing violations | 0 | 0 | sky130hd, routed | routed layout |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1355 ns | hold at the fast corner | routed layout |

The drawn cells' own sign-off, `signoff run signoff/zam_drawn.toml` in the same CI run, ended SIGNOFF PASS in 162 s: zero DRC errors in the kit's deck and Magic's full rules and an LVS match in all nine drawn cells (the core with VDD and VDDP as separate ports, and DONE and the amplifiers' Q outputs as new ports), every row met on the extraction, and its three planted layout faults caught. Its rows, at the worst of tt, ss and ff:

| Row | Block | Limit | Result |
|---|---|---|---|
| Sense delay, SAE to the falling output, 50 mV | zam_sa | at most 0.3 ns | 0.178 ns at ss |
| Restore after a write | zam_slice4 | at most 2.0 ns | 0.854 ns at ss |
| Read current of the extracted bitcell | zam_bitcell | at least 88 uA | 95.0 uA at ss |
| BL3 of the strip, every cell off | zam_strip4 | 8 to 14 fF | 9.68 to 10.15 fF |
| RBL of the replica column alone (stretch) | zam_replica_column | at most 14 fF | 10.01 fF |
| SAE delay from the replica wordline, with the row decoder's stops on SAE | zam_replica | at most 1.0 ns | 0.413 ns at ss |
| Replica bitline's extracted capacitance over a data bitline's | zam_replica | 0.95 to 1.05 | 1.042 (13.82 fF) |
| The same, devices included (stretch) | zam_replica | 0.95 to 1.05 | 1.190 at ff, missed: the detector's input gates (design notes) |
| Split of the farthest column at the core's own SAE, row 15 through its driver, every column reading 0 | zam_core | at least 197.3 mV (the sized requirement and its guard) | 1,061.2 mV at ss |

Planted faults in the same run: the header's sense NMOS with its length's decimal point one place early (1.6 um for 16 um) fails `hold_release_level` (1.014 VDD at sf, -20 C, where HOLD releases only above VDD); the header's VDDP discharge NMOS left off (its gate on VSS) fails `pd_vddp_discharged` in the single `pd_current` run (VDDP at 0.801 VDD through the window, and `ipd_ua` withheld); the sequencer's wake-up count one edge long, the review's case R13, fails `sequencer_bench_failures` (4 checks); the replica cells' pass gates at the pull-down's size fire SAE early and drop the split at fs and 85 C to 132.0 mV mean minus 3 sigma, under the row's 197.3 mV; in the drawn cells' run, the amplifier's BLB gate contact left out fails LVS of `zam_sa`, the dummy row's outer terminals on the bitlines fail LVS of `zam_strip4`, and the replica's dummy slice column left out fails `replica_bitline_wiring`. The faults check passed all four of the macro's faults in 518 s. The spec check took 2,567 s and the whole sign-off 3,085 s, and `.ci/run` 57.3 minutes on 8 cores (SIGNOFF OPEN on the pending settling row; `zam_drawn` SIGNOFF PASS in 162 s; tests 400 passed).

Not run in CI: the crossings (`make crossings`, last recorded on the extracted slice before the array was drawn), the power-up sweep and the access sweep, whose records under `doc/sweeps/` come from the design before the array was drawn, the sense-margin and write-margin sweeps, recorded on the drawn strip before the re-timing, and `make setup-hold`, whose record comes from the flop-based control; on this design its input searches ran at ss only (datasheet, Timing), and its search of PD's hold stops on a node that the amplifiers' output stage no longer has. The datasheet's plots come from the design before the array was drawn. The read-charge breakdown (`make read-charge`, below) and the decode bench (Control and decoder) were run on this design.

### Behavioural model against the transistors

`model/zam_sram16x16.sv` is a real-number SystemVerilog model (`model/README.md`). The `model` bench simulates its block benches at each corner (the control block, the read path's core with its strip, replica and slice and no output driver, for CLK to the wordline and the wordline to SAE, the drawn strip with the extracted slice for the bitline split and the amplifier's delay, the output driver into 10 and 30 fF, and the header), writes the parameter file, runs the model in Icarus on the access bench's reads, and times the transistor read path reading the farthest cell with Q moving both ways.

| Corner | Model | Read path (transistors) | Error (the row) | Macro, `access` bench at the same temperature | Model against the macro |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.841 ns | 0.830 ns | 1.28 % | 0.767 ns at -20 C, 0.776 ns at 85 C (no run at 27 C) | 9.6 % and 8.4 % |
| ss, 1.62 V, -20 C | 1.305 ns | 1.302 ns | 0.18 % | 1.188 ns | 9.8 % |
| ff, 1.98 V, 85 C | 0.619 ns | 0.615 ns | 0.64 % | 0.578 ns | 7.1 % |
| sf, 1.62 V, 85 C | 1.016 ns | 1.017 ns | 0.07 % | 0.942 ns | 7.8 % |
| fs, 1.62 V, -20 C | 1.072 ns | 1.063 ns | 0.89 % | 0.982 ns | 9.2 % |

The model, the read path and the macro come from the same CI run. The row compares the model with the read path, whose blocks the model's benches time; the read path is 6 to 10% slower than the macro, since its SAE carries the three other slices' extracted wiring beside the estimated gate load of their twelve amplifiers (`csaeload`) and its wordline the three other strips' extracted wiring on the drivers of one row. Against the macro's access time the model is 7.1 to 9.8% slow: within the specification's 10%, with little to spare at ss. The sequencer bench reads the model's parameter file of ss, `model/zam_sram16x16_ss.params`, which the `model` bench wrote on this design (identical to the CI run's) and which is committed with the command that made it.

### Wake-up sequencer

`logic/zam_wake_seq.sv` (`logic/README.md`) launches PD from a rising-edge flop, moves PD only at an edge where CE to the macro is low, and holds CE low with BUSY high at the edges before the second edge after PD falls, so that the first access is taken at that edge. WAKE_CYCLES = 2 comes from the settling row above: at 50 MHz the second edge comes 39.65 ns after PD falls, 4.4 times the slowest settling of 9.07 ns outside ff (ss, 85 C); at ff the settling row is missed (30.07 ns, pending list), though the first access still reads back there. The `wake` bench's sequence is written from the sequencer's trace by `scripts/wake_trace.py`, and a test checks that the committed sequence matches it; it now reads rows 15 and 0 after the wake, and the proof reads every word after its own.

### Sense timing on the drawn loads

The sense timing follows from the aging analysis: SAE fires from the replica path, the wordline ends once the replica has tripped, and the precharge stays off until SAE falls. With the array drawn, the replica bitline carries a data bitline's drawn load and the replica wordline a data wordline's, as review R15 asks, and every estimated load of a drawn block is gone. On the drawn loads the first detector, a NOR of RBL and HOLD, tripped near 0 V and made SAE late (review R24). The re-timed replica path (`cells/zam_replica.sch`) has an inverter on RBL that trips near VDD/2 in DC, with HOLD on a pull-down of its own, an SAE buffer of 24 um for the extracted SAE line, and DONE beside SAE on the buffer's first stage. Six replica cells set SAE where the split on the read path covers the aged requirement and its guard at fs and 85 C, the smallest case (design notes, sizing pass 8). DONE ends the access through the control's `ready`, which also ends the replica wordline, and SAE pulls the row group's WLEN down at once, so the wordline ends three gates after SAE: 0.2428 ns after it at ss and -20 C, within the 0.25 ns aimed at (design notes, "The wordline outlived SAE"). The access time at ss, 1.62 V and -20 C is 1.188 ns against the aim of 1.5 ns, CLK to the wordline 0.465 ns against 0.7 ns, and SAE to Q 0.416 ns against 0.4 ns (missed; design notes, "SAE to Q stays above 0.4 ns").

| At ss, 1.62 V, -20 C unless named | First landing (schematic) | Slice drawn (2026-12-24) | Core drawn (2026-12-25, d30ebbf) | Re-timed (2026-12-25, 4230ec9) | Group enables (this CI run) | Budget |
|---|---|---|---|---|---|---|
| CLK to wordline | 1.13 ns | 1.063 ns | 1.139 ns | 0.488 ns | 0.465 ns | 0.7 ns |
| Wordline to SAE | 0.42 ns | 0.185 ns | 0.459 ns | 0.280 ns | 0.308 ns | 0.25 ns |
| WL15 to the replica wordline | | | -0.146 ns | -0.154 ns | -0.132 ns | |
| SAE to Q | 0.66 ns | 0.781 ns | 0.774 ns | 0.425 ns | 0.416 ns | 0.4 ns |
| Access time | 2.217 ns | 2.029 ns | 2.372 ns | 1.194 ns | 1.188 ns | 1.5 ns |
| Split at SAE in the macro, farthest column, solid and alternating words | 1.37 V | 380.4 mV | 1,133.4 and 1,147.2 mV | 536.5 and 540.1 mV | 629.3 and 631.5 mV | |
| Wordline on after SAE | 1.6 ns | 0.964 ns | 1.008 ns | 0.2665 ns | 0.2428 ns | 0.25 ns |
| Replica bitline at SAE | | | 21 mV | 0.9 mV | 0.7 mV | |
| Split at SAE on the read path, mean minus 3 sigma | 899.9 mV | 159.6 mV | 727.4 mV | 327.9 mV (232.1 mV at fs and 85 C) | 288.7 mV (217.8 mV at fs and 85 C) | |
| Amplifier offset sigma, 100 samples | 9.46 mV | 13.84 mV | 13.91 mV | 15.19 mV (15.81 mV at fs and 85 C) | 15.19 mV (15.81 mV at fs and 85 C) | |
| Aged requirement (aged offset plus six sigma) | 84.7 mV | 91.5 mV | 93.3 mV | 104.5 mV | 105.0 mV | |
| Average read current, tt | 160.5 uA | 167.7 uA | 178.3 uA | 196.7 uA | 189.6 uA | 120 uA (aim) |

The first landing's figures come from its CI run and the review of the first working macro, the second column from the CI run of 2026-12-24, the third from the CI run of 2026-12-25 at d30ebbf, the fourth from the CI run of 2026-12-25 at 4230ec9, and the last from this CI run's `access`, `sense_margin`, `sa_offset`, `sense_aging` and `read_current` benches (extracted core; the read path's split on the extracted strip, replica and slice). The read current of the first four columns was taken on reads of words 0 and 1, which move only A0; the last on words 0 and 15, which move every address and Q bit (on that bench the design of the fourth column draws 206.1 uA). The aged offset is 8.18 mV at -20 C and 10.13 mV at 85 C, and the offset sigma 15.19 mV at ss and 15.81 mV at fs and 85 C, the amplifier's own bench being unchanged. The requirement is the goal `aged_requirement_mv` of the sign-off, 10.13 + 6 x 15.81 = 105.0 mV, and the split at fs and 85 C leaves 8.8 mV over it and the guard of 104 mV (goal `sense_margin_guarded_mv`). That split's 20 samples draw a sigma of 65.6 mV; over 60 samples it is 63.6 mV, and the mean minus 3 sigma 208.2 mV (design notes, "The split row had passed on its samples' luck"). The split is about 0.6 V at ss, in the macro and in the mean of the read path's samples, since the replica bitline falls within about 0.1 ns and SAE follows the detector's buffer: the replica sets SAE's time, but the split it leaves is well over the requirement at every corner but fs, where the row binds. The access bench at ss: `signoff sim signoff/zamsense.toml access --corner ss --at temp=-20`.

### Read charge by block

`make read-charge` runs the `read_current` bench (continuous reads at 50 MHz, tt, words 0 and 15 in turn so that every address and Q bit moves each cycle, the average over eight cycles) on a copy of the top in which each block takes VDDP, and the core VDD, through a 0.1 ohm sense resistor of its own (`benches/charge/read_charge.sp`, written by `scripts/make_charge_deck.py`); the header's own current is the supply's less every block's. The core's VDDP feeds the precharge, the amplifiers, the write drivers and the replica periphery of the flat extraction, which the deck cannot split further. Before: the design of commit 876f193 on the same bench, its sequence and its extracted kit cells (`signoff sim benches/charge/zamsense.toml read_charge --corner tt` on that commit). After: this design (`make read-charge` on 2026-12-26; record `doc/sweeps/read_charge.txt`).

| Block | Before (uA) | After (uA) |
|---|---|---|
| Core on VDDP: precharge, amplifiers, write drivers, replica periphery | 115.28 | 118.83 |
| Control | 52.66 | 32.33 |
| Output drivers | 19.35 | 16.90 |
| Row decoder | 7.29 | 13.47 |
| Wordline drivers | 4.54 | 4.63 |
| Header's own | 6.98 | 3.54 |
| Array on VDD | 0.008 | 0.009 |
| Supply | 206.10 | 189.71 |

The aim of 120 uA at tt is missed: the macro draws 189.7 uA against the 200 uA limit. The control fell by 20.3 uA: its single WLEN, which charged all sixteen row gates at every read, became four group enables in the decoder, of which only the group read moves (the decoder rose by 6.2 uA with them), and the write delay's cells no longer toggle on reads. The header's own current, its VDDP sense, halved, and the output drivers' keepers no longer fight their drivers. The core rose by 3.5 uA: the wordline now rises earlier against the replica wordline, so the split at SAE is larger, which the split row at fs and 85 C needed (design notes, "The split row had passed on its samples' luck"). The core's VDDP (119 uA: the amplifiers' inner nodes and outputs, the bitline restore after the amplifiers' kickback, and the SAE and PCHB lines, which the flat extraction does not split) holds most of the rest.

### Control and decoder

The control (`spice/zam_ctrl.spice`) takes CE, WE, A and D in latches (`spice/zam_latch.spice`) that are transparent while CLK is low and hold from its rising edge, so the row decoder's predecoders settle during the setup time. The edge reaches the wordline through four gates: the access enable (a NAND of CLK and `ready`, which settles while CLK is low, whose complement ACTB goes to the decoder), the enable WLEN of the row's group of four rows (a NOR of ACTB and the high predecoder's complement, `cells/zam_rowenable.sch`), the row gate (a NAND2 of the group's WLEN and the low predecoded line, WLEN next to the output, `cells/zam_rowgate.sch`) and the wordline driver. Only the group of the row read moves its WLEN, so a read charges four row gates, not sixteen. DONE, from the replica periphery after SAE, ends the access through `ready`, and SAE pulls every group's WLEN down at once through 8 um. A state set by DONE or the write delay and cleared while CLK is low keeps the access off for the rest of the cycle, and the write delay's four delay cells start only on a write. RWLB is a NAND of CLK, `ready` and the write complement, so the replica wordline still leads the data wordline, and PCHB, RPCHB and WDEN rise one gate after the access enable, ahead of the wordlines.

The figures below come from `signoff sim signoff/zamsense.toml access --corner ss --at temp=-20` and `--corner ff --at temp=85` on the extracted core, with the control, decoder and drivers as schematics, run on the latched control alone, before the re-timed replica and the new output stage were merged (DONE tied to SAE); "before" is the commit before the latches. The merged design's figures are those of the CI run above.

| Figure | ss, 1.62 V, -20 C before | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C before | ff, 1.98 V, 85 C |
|---|---|---|---|---|
| CLK to wordline (budget 0.7 ns at ss) | 1.139 ns | 0.475 ns | 0.562 ns | 0.258 ns |
| WL15 to the replica wordline | -0.146 ns | -0.152 ns | -0.078 ns | -0.090 ns |
| Wordline to SAE | 0.459 ns | 0.463 ns | 0.220 ns | 0.213 ns |
| Wordline on after SAE | 1.008 ns | 0.471 ns | 0.495 ns | 0.249 ns |
| SAE to Q | 0.774 ns | 0.791 ns | 0.341 ns | 0.346 ns |
| Split at SAE, farthest column | 1,133.4 mV | 1,129.4 mV | 1,102.5 mV | 1,048.7 mV |
| Access time | 2.372 ns | 1.729 ns | 1.124 ns | 0.817 ns |

The decode bench (`signoff sim benches/timing/zamsense.toml decode --corner ss --at temp=-20`, the access deck on the reads of `benches/sequences/decode.seq`: row 0 after row 15 and back, 8 after 15, 7 after 8 and back, and reads after writes to other rows) reads all 144 bits back, gives CLK to the wordline of 0.463 ns at most, keeps every other wordline under 6.7 mV through each cycle, and never has two wordlines above 0.1 V at once (run on the row decoder's group enables, 2026-12-26).

## The drawn macro

![Core layout](doc/core_layout.png)

`layout/` holds one Magic script for each drawn block, with the painting helpers they share in `layout/paint.tcl`: the slice (`zam_slice4.tcl`), the bitcell, the four-column strip and the replica column (`zam_array.tcl`), the replica periphery under the replica column (`zam_replica.tcl`) and the core that abuts them (`zam_core.tcl`). `make layout` builds them, `make plot` draws the pictures, and `layout/README.md` gives their design, ports and figures. The four rules of the review hold in every block: the replica bitline runs through a dummy slice column and the replica wordline through a dummy row in every strip; a VSS shield runs on every column boundary of the bitcell, the replica column and the slice's cells; the strips, the replica column and periphery and the slices are listed cells, so the read path and the Monte Carlo carry them, and their extractions keep the schematic's node names; and a well-break row keeps the array's VDD wells 1.29 um from the slices' VDDP wells. The row periphery, the control, the header and the output stage are not drawn yet.

| Cell | Size | Area | Against the architecture's budget |
|---|---|---|---|
| zam_bitcell | 6.0 x 1.35 um | 8.1 um2 (11.85 um2 with the shields over the edges, the sign-off's figure) | height at most 2.5 um |
| zam_strip4 (4 columns, well break, 16 rows, dummy row) | 24.0 x 24.55 um | 603.6 um2 | |
| zam_replica_column | 6.0 x 24.55 um | 156.9 um2 | |
| Array with the replica column and the well break | 102.6 x 24.55 um | 2,519 um2 | at most 4,500 um2 |
| zam_slice4 | 24.0 x 20.93 um | 509.3 um2 | |
| zam_replica (periphery and dummy slice column) | 15.35 x 20.93 um | 389.9 um2 (its box reaches over slice 0) | |
| zam_core | 111.35 x 45.48 um | 5,112 um2 | the whole macro at most 20,000 um2 |

| Line in the core's extraction | Capacitance | Budget |
|---|---|---|
| Data bitline, wiring (strip and slice) | 13.26 fF | 8 to 14 fF |
| Replica bitline, wiring (replica column and dummy slice column) | 13.78 fF, 1.040 of a data bitline's | within 5% |
| A bitline's coupling to a neighbouring column's bitline | at most 0.30 fF, 2.3% of its wiring | at most 5% |
| Data wordline across the core, pass gates included | 43.6 fF | |
| Replica wordline across the core | 52.2 fF | |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on. Feeds the array, the header, HOLD, the pull-downs and the clamps |
| CLK | input | 50 MHz. A rising edge with CE high starts one access, which CLK must stay high for at least 5 ns to complete (a write's wordline falls 4.5 ns after the edge at fs, -20 C). The input latches are transparent while CLK is low |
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

`make signoff` runs the whole sign-off (295 CPU minutes in the last CI run, see Run time), `signoff run signoff/zam_drawn.toml` the drawn cells' own sign-off, and `.ci/run` does all of it after installing what it needs. The sequencer's bench and its flow run alone with `python3 -m zamsense.sequencer` and `python3 -m zamsense.sequencer_flow`, and the model on any bench sequence with `python3 -m zamsense.model_sim PARAMS SEQUENCE`.

The records that CI does not make are `make` targets, and their results are committed under `doc/sweeps/`:

| Target | What it runs |
|---|---|
| `make sweep-sense-margin` | The split at SAE on the read path, 20 samples at every corner and both temperature ends (run on the drawn strip) |
| `make sweep-write-margin` | The write bench with nominal devices at every corner and both temperature ends (run before the strip was drawn) |
| `make sweep-power-up` | The power-up from VDD at 0 V at every corner and both temperature ends |
| `make crossings` | Each block's shortest bench at the crossings of the ranges (see `doc/crossings.md`) |
| `make sweep-access` | The macro's access time at ss and ff over 1.62, 1.8 and 1.98 V and -20, 27 and 85 C |
| `make setup-hold` | The setup and hold of CE, WE, A and D, and PD's hold after an access edge, at ss, tt and ff |
| `make read-charge` | The read current at tt split by block, from a sense resistor on each block's supply in a copy of the top (`doc/sweeps/read_charge.txt`) |
| `make plot-runs` | The runs behind the datasheet's plots (SNM samples, the aging bench at ss, the wake at ss), recorded under `doc/plots/` |
| `make plots` | The datasheet's plots from the records (`doc/plots/README.md`) |

## Run time

The table gives the time of each bench's runs in the CI run of 2026-12-26 at commit cdd30bd that made the figures above, from `python3 scripts/run_times.py build/signoff/zamsense/spec` on that run's folders. Each ngspice run is single-threaded on one of the cores, so its elapsed time, from its first file to its last, stands for its CPU time; with seven runs at once it includes their contention for memory. Nothing else ran beside the sign-off.

| Bench | Runs in the sign-off | Seconds per run | Minutes in the sign-off |
|---|---|---|---|
| proof | 5 (every corner) | 877.2 | 73.1 |
| access | 10 (every corner, -20 and 85 C) | 359.1 | 59.9 |
| write_margin | 60 (fs at -20 and 85 C, ff at 85 C, 20 samples) | 37.3 | 37.3 |
| sense_aging | 4 (ss and fs, -20 and 85 C) | 514.3 | 34.3 |
| sense_margin | 40 (ss at -20 C and fs at 85 C, 20 samples) | 26.7 | 17.8 |
| model | 5 (every corner) | 211.4 | 17.6 |
| wake | 10 (every corner, -20 and 85 C) | 104.5 | 17.4 |
| power_up | 2 (fs at 85 C, sf at -20 C) | 336.5 | 11.2 |
| sa_offset | 200 (ss, and fs at 85 C, 100 samples each) | 3.3 | 11.0 |
| snm | 400 (every corner, -20 and 85 C, 40 samples) | 0.8 | 5.3 |
| pd_current | 1 (ff) | 300.2 | 5.0 |
| read_current | 1 (tt) | 206.2 | 3.4 |
| sequencer_flow | 1 (the flow on 2 cores) | 91.3 | 1.5 |
| hold_trip | 10 (every corner, -20 and 85 C) | 1.3 | 0.2 |
| sequencer_bench | 1 (Icarus) | 0.1 | 0.0 |
| total | | | 295 |

The aim of 150 CPU minutes is missed: this run's count is 295 minutes, against 242 in the CI run at e90bc3b on the same benches and macro netlists, which gave the same figures, 346 in the CI run at 4230ec9 on a loaded machine and 246 in the CI run at d30ebbf; every bench took about a fifth longer than at e90bc3b, so the machine, not the design, moved the count. The model bench now runs to its end at every corner (211 s a run, against 90 s when four corners stopped early). `.ci/run` starts one run a core as far as the memory allows (2.65 GB a macro run, 3 GB kept free): seven on this 8-core machine, two on a 2-core one, where the same count would take about two hours of sign-off alone, over CI's 120 minutes in all.

Attempts recorded against the run time (design notes, "Tolerances and pacing that did not pay", "The split at SAE followed the largest step", "The write bench spent most of its run on the trip ramp"):

| Attempt | Before | After |
|---|---|---|
| The proof, which times nothing, at twice the default relative tolerance | 1,386 s CPU at tt, 7,681 time points (alone on the loaded machine) | 1,133 s, 6,162 points, 768 bits read back |
| The write bench's trip ramp at 25 mV/ns, the write 30 ns earlier | 67 s of analysis at fs, -20 C | 51 s; trip 3.7 mV lower, flip and pulse within 0.1% |
| The split bench paced around its read, steps of up to 2 ns elsewhere | 43.9 s CPU, split 698.5 mV (1.6% from half the step) | 37.1 s, 693.8 mV (0.4% from half the pacing) |
| The access bench with a breakpoint every 100 ps instead of 50 ps | 402 s CPU at tt | 325 s, but timed figures moved up to 1.1%: not taken |
| Gear integration; device bypass | 402 s CPU at tt | 435 and 423 s: not taken |

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols, each size with its reason |
| `spice/` | The levels above the cells: the strip (written by `scripts/make_array.py`), the replica column, the core, control and its input latch, slice, read path with its shared-line wiring (written by `scripts/readpath_loads.py`) and macro top |
| `layout/` | The Magic scripts of the slice, the array, the replica periphery and the core, their shared painting helpers and their guide |
| `benches/` | ngspice decks of the benches, their cycle sequences and generated stimuli, the aging decks, the drawn cells' decks (`slice/`, `array/`, `replica/`, `core/`) and the crossing configurations |
| `aging/` | The flag workload |
| `model/` | The behavioural SystemVerilog model of the macro, its access testbench, the slow corner's parameter file and its guide |
| `logic/` | The wake-up sequencer, its self-checking bench, its reset test, the trace bench of the `wake` sequence and its guide |
| `flow/` | The sequencer's setup for the kit's stock OpenROAD flow (sky130hd) and its slack script |
| `zamsense/` | Measurements, the duty-factor measurement, the aged-netlist generator, the model bench, the bitline-wiring sum and the sequencer's command benches |
| `scripts/` | Generators of the strip netlist, the read path's wiring and the stimuli, the sweeps, the layout plots, the bitline coupling table and the run-time table |
| `signoff/` | The sign-off configurations of the macro and of the drawn cells, the locked limits and the pending list |
| `doc/` | The datasheet, the design review, the design notes, the crossing runs, the recorded sweeps, the plots and the layout pictures |
