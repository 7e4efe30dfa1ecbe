# ZamSenseMacro datasheet

ZamSenseMacro is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the per-column defect and offset flags of an image sensor. It has one clocked port at up to 50 MHz, a single supply of 1.62 to 1.98 V over -20 to 85 C, and a power-down mode in which a PMOS header cuts off the periphery while the array keeps its data. A replica bitline times each read, and a StrongARM sense amplifier sits on each column's bitlines, with no column multiplexer.

The flag workload reads '0' in 98% of its cycles, so the amplifiers' transistors age unevenly. The sense timing is set from the aged amplifier: SAE fires once the farthest cell's bitline split covers the aged offset, six offset sigmas and a guard (see Aging).

Every figure below names the run that made it and whether it comes from the extracted core (the replica periphery and column, the array's four strips and the four slices drawn in Magic and extracted with their capacitance; the header, control, decoder, wordline drivers and output drivers as schematics), the read path with one extracted strip and slice, the schematic, or the behavioural model. "CI run" means the `.ci/run` of 2026-12-26 at commit e90bc3b, on the design described here. Figures from the run of 2026-12-24 come from the design before the array was drawn, with the slice extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| CLK | input | Up to 50 MHz. A rising edge with CE high starts one access, which CLK must stay high for at least 5 ns to complete. The input latches are transparent while CLK is low |
| CE | input | Access enable, sampled at the rising edge of CLK |
| WE | input | Write when high, read when low, sampled with CE |
| A[3:0] | input | Word address, sampled with CE |
| D[15:0] | input | Write data, sampled with CE |
| Q[15:0] | output | Read data, held until the next read; low while HOLD is high, unknown after a wake until the first read |
| PD | input | Power-down when high, data retained. Launch it from a rising-edge flop on CLK, change it only after an edge at which CE is low, and take the first access after PD falls at the second rising edge |

Drive every input from always-on logic on VDD. The wake-up sequencer `logic/zam_wake_seq.sv` (Wake-up sequencer below) keeps the PD and CE rules for you.

## Operation

**Read.** The input latches are transparent while CLK is low and hold CE, WE, A and D from the rising edge, so the row decoder settles before the edge. The edge starts the access: the control releases the precharge and raises the wordline; the selected cells and six replica cells discharge their bitlines. When the replica bitline trips its detector, SAE rises, the amplifiers decide, and the output drivers move Q. SAE also ends the wordline, three gates later, and the detector's DONE ends the access; the precharge returns once SAE falls.

```
             edge n                              edge n+1
CLK      ____/---------\__________/---------\__________
CE       ==X/----------------\X====================
WE       ==X\________________/X====================
A        ==X<    word A     >X=====================
Q        ==============previous=====X< word A, held to the next read >
                 |<---- tacc ----->|
```

**Write.** The same edge with WE high captures D; the write drivers force the column's bitlines while the wordline is on, and Q keeps the last read's data.

```
             edge n                              edge n+1
CLK      ____/---------\__________/---------\__________
CE       ==X/----------------\X====================
WE       ==X/----------------\X====================
A, D     ==X< word A, data D >X====================
Q        ==========previous read's data, unchanged============
```

**Power-down and wake-up.** PD rises after an edge at which CE is low. The header turns off, an always-on NMOS discharges the periphery's supply VDDP, and HOLD holds the wordlines low, clamps Q low and resets the control; the array keeps its data on VDD. PD falls after an edge E0 at which CE is low; the header turns on through its soft start, VDDP and the bitlines settle and HOLD falls. Edge E1 must find CE low, and E2 takes the first access, whose data come at most 60 ns after PD falls.

```
edge         E(-1)     E0        E1        E2        E3
CLK       /--\____/--\____/--\____/--\____/--\____/--\__
PD        __/-----------\_________________________________
HOLD      __/----------------\____________________________
VDDP      --\_______________/-----------------------------
CE        _____________________________/------\___________
Q         ==X___0 (clamped)__X=== unknown ===X< first read >
                            |<-- settle -->|
                            |<-------- wake ---------->|
```

## Timing

| Parameter | Value | Conditions | Run | Source |
|---|---|---|---|---|
| Clock frequency | at most 50 MHz | | specification | |
| Clock high time | at least 5 ns | the access is enabled only while CLK is high, and a write's wordline rises 0.53 ns after the edge and lasts 3.98 ns at fs, 1.62 V, -20 C (0.37 and 2.29 ns at ff, 1.98 V, 85 C) | `signoff sim signoff/zamsense.toml write_margin --corner fs,ff --at temp=-20,85 --samples 0`, 2026-12-26, this design | extracted strip and slice, schematic control |
| Access time, CLK to Q, 10 fF on each output | 1.188 ns at most | ss, 1.62 V, -20 C; 0.552 ns at ff, 1.98 V, -20 C | CI run, `access` | extracted core |
| Wake-up, PD falling to the first read's data | 40.91 ns at most (limit 60 ns) | ss, 1.62 V, -20 C, first read at the second edge | CI run, `wake` | extracted core |
| Settling after PD falls (VDDP and the farthest column's bitlines within 2% of VDD, HOLD low) | 30.07 ns at ff, 1.98 V, 85 C, missed against the row's 13.2 ns (pending list); 9.07 ns at most at the other corners (ss, 1.62 V, 85 C) | the band is left at CLK's fall after the first edge, where the latched control turns transparent; the first access still reads back | CI run, `wake` | extracted core |
| First access after PD falls | at the second rising edge (WAKE_CYCLES = 2) | 39.65 ns after PD falls at 50 MHz, four times the slowest settling outside ff | | |

The input latches (transparent while CLK is low) move the decode into the setup time, so the setup of A grows by the predecoder's delay. The setup and hold below come from the input searches of `make setup-hold`'s bench on this design at ss, 1.62 V, -20 C only (`signoff sim benches/timing/zamsense.toml setup_hold --corner ss`, 2026-12-26): the control with its header, the decoder, the drivers of rows 0 and 15 and the write drivers, every input through 500 ohm with 100 ps edges, the worse of the two data values, an 8-step bisection of 7.8 ps. An input passes where the net it drives after the edge (the group enable of row 0 for CE, the write enable or the replica wordline for WE, the wordlines of rows 0 and 15 for A, the latched data through the write enable for D) moves at most 10% later than with the input settled long before, and the other nets stay quiet. Times are at the sources, against CLK rising through VDD/2 at its source; a negative hold means the input may change that long before the edge. Schematic control and decoder, the control's kit cells extracted.

| Input | Setup at ss, 1.62 V, -20 C | Hold at ss, 1.62 V, -20 C |
|---|---|---|
| CE | 570 ps (CE rising) | -78 ps |
| WE | 383 ps | -78 ps |
| A | 398 ps | -86 ps |
| D | 227 ps | -78 ps |

Keep each input stable from 0.6 ns before the edge to the edge, at every corner: a setup of 0.2 ns is not enough at ss, 1.62 V, -20 C, where CE, WE and A need 0.38 to 0.57 ns. The setup at tt and ff is not measured on the latched control yet; ss, the slowest corner, sets the 0.6 ns. The same run's search of PD's hold stopped on a node of the read path that the amplifiers' output stage no longer has, so PD's hold was measured only on the flop-based control before the array was drawn (1.55 ns at ss, 0.99 ns at tt, 0.77 ns at ff after an edge that starts a read, record `doc/sweeps/setup_hold.txt`). Keep PD low for at least 1.6 ns after an edge that starts a read (not measured on the latched control); a sequencer that moves PD only after an edge with CE low, as `logic/zam_wake_seq.sv` does, never comes near it. PD's lead before the first access is the settling above.

## Results

The rows of the specification and the project's own rows, from the whole `signoff run signoff/zamsense.toml` of the CI run (see the README for its wall time and verdict). The worst value over the row's corners is given.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Pattern proof, bits read back (typical) | at least 768 bits | 768 bits | tt | extracted core |
| Pattern proof, bits read back | at least 768 bits | 768 bits | tt, ss, ff, sf and fs | extracted core |
| Read access time, CLK to Q, 10 fF on each output | at most 5 ns | 1.188 ns | ss, 1.62 V, -20 C | extracted core |
| Bitline differential at sense enable, mean minus 3 sigma | at least 0 mV | 288.7 mV | ss, -20 C, 20 samples | extracted strip and slice |
| The same, at the smallest split of the sweep | at least 197.3 mV (the sized requirement and its guard) | 217.8 mV | fs, 85 C, 20 samples | extracted strip and slice |
| Split at SAE in the macro, farthest column | at least the aged requirement, 105.0 mV | 447.5 mV | fs, 85 C | extracted core |
| Sense amplifier offset sigma, untrimmed | (term of the margin) | 15.19 mV (15.81 mV at fs, 85 C) | ss, 100 samples | extracted amplifier in the extracted strip's column |
| Aged systematic offset of the sense amplifier | (term of the margin) | 8.18 mV (10.13 mV at 85 C) | ss, -20 C | extracted amplifier |
| Sense margin, differential minus aged offset minus 6 sigma | at least 0 mV | 189.3 mV | goal of the rows above | |
| The split at fs and 85 C less the aged requirement (105.0 mV) and the guard of 104 mV | at least 0 mV | 8.8 mV | goal | |
| Aged 6-sigma read of the farthest cell, both data values | 2 reads | 2 reads | ss and fs, -20 and 85 C | extracted strip and slice cells |
| Aged read, SAE to decision against SAE to precharge | at least 100 ps apart | 1,679.8 ps | fs, 85 C | the same |
| Read SNM at 1.62 V, mean | at least 40 mV | 351.7 mV | sf, 85 C, 40 samples | extracted bitcell |
| Read SNM at 1.62 V, sigma | at most 192.5 mV | 17.79 mV | ss, 85 C, 40 samples | extracted bitcell |
| Read SNM, mean minus 4 sigma | at least 40 mV | 280.5 mV | goal over every corner | extracted bitcell |
| Aged sense delay rise | at most 15 % (stretch 8 %) | 0.799 % | ss, -20 C | extracted amplifier |
| Wake-up, PD falling to first valid data | at most 60 ns | 40.91 ns | ss, -20 C | extracted core |
| Settling after PD falls, a third of the wait to the second edge | at most 13.2 ns | 30.07 ns, missed (pending list); 9.07 ns at the other corners | ff, 85 C | extracted core |
| Power-down current, data retained | at most 5 uA (stretch 2 uA) | 1.121 uA | ff, 1.98 V, 85 C | extracted core |
| Average supply current, continuous reads at 50 MHz, words 0 and 15 in turn (every address and Q bit moving) | at most 200 uA | 189.6 uA | tt | extracted core |
| Power-up from VDD at 0 V, bits read back | at least 64 bits | 64 bits | fs, 85 C and sf, -20 C | extracted core |
| HOLD release above a periphery PMOS's conduction | at least 150 mV | 217.1 mV | ss, -20 C | schematic header |
| HOLD release level | at most 0.85 VDD | 0.712 VDD | sf, -20 C | schematic header |
| Write trip voltage of the farthest cell, wordline at VDD, mean minus 4 sigma | at least 0.1 VDD (0.162 V) | 0.181 V | fs, 85 C, 20 samples (0.220 V at fs, -20 C; 0.477 V at ff, 85 C against 0.198 V) | extracted strip and slice |
| Write pulse (mean minus 4 sigma) less twice the flip time (mean plus 4 sigma) | at least 0 ns | 1.764 ns | ff, 85 C, 20 samples (2.945 ns at fs, -20 C) | extracted strip and slice |
| Model against transistors, access time error | at most 10 % | 1.28 % | tt (every corner, 0.07 to 1.28 %; against the macro's access time 7.1 to 9.8 %) | model against the read path |
| Sequencer bench around the model, failed checks | 0 | 0 | Icarus, model at ss | model |
| Sequencer reset test, unknown outputs | 0 | 0 | Icarus | RTL |
| Sequencer through the stock flow, routing violations | 0 | 0 | sky130hd, routed | routed layout |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1355 ns | hold at the fast corner | routed layout |

The drawn cells' own sign-off in the same run (`signoff/zam_drawn.toml`) checked DRC and LVS of the nine drawn cells, the core with VDD and VDDP as separate ports, and their rows on the extraction (README). Not run in CI: the whole macro from one extracted layout (the header, control, decoder, wordline drivers and output drivers are not drawn yet), the crossings, and the setup and hold runs (on this design, the input searches at ss only, above).

## Aging

The workload (`aging/flag.workload`) is continuous reads at 50 MHz, 98% of them returning '0' and 2% '1'. The `sense_aging` bench simulates one cycle of each kind on the read path with the macro's own control and replica timing, and takes each amplifier transistor's duty factor as the workload-weighted share of time that its gate drive (V_GS of an NMOS for PBTI, V_SG of a PMOS for NBTI) is at least VDD/2. An end-of-life threshold shift of 30 mV, scaled by each device's duty factor, goes into an aged copy of the amplifier. The devices that hold the '0' output between reads stress for nearly the whole time (duty factors up to 0.998), and their mirror images almost never (0.002), so the aged amplifier has a systematic offset that favours '0'.

| Figure | Fresh | Aged | Where | Run |
|---|---|---|---|---|
| SAE after the wordline, read path | 324.3 ps | | ss, -20 C | `sense_aging`, CI run |
| Sense delay, SAE to the deciding output, read of 0 | 162.6 ps | 163.9 ps (+0.80 %) | ss, -20 C | `sense_aging`, CI run |
| Sense delay, read of 1 | 165.7 ps | 166.3 ps (+0.34 %) | ss, -20 C | `sense_aging`, CI run |
| Systematic offset, larger of the two previous outputs | 0.61 mV | 8.18 mV (10.13 mV at 85 C) | ss | `sense_aging`, CI run |
| Offset sigma | 15.19 mV (15.81 mV at fs, 85 C) | (taken as fresh) | ss, 100 samples | `sa_offset`, CI run |

All on the extracted amplifier, on the read path with the extracted strip. The delay rise stays under 1% because the amplifier decides from a split of several hundred mV, many times its aged offset, so the shifted thresholds change little of its regeneration; the offset, not the delay, sets the timing.

The sense timing follows from these figures. The aged requirement on the split at SAE is the larger aged offset plus six of the larger offset sigma, 10.13 + 6 x 15.81 = 105.0 mV, with a stated guard of 104 mV (two standard errors of the fixed-seed statistics). The replica path fires SAE where the farthest cell's split on the read path is 217.8 mV at fs and 85 C, the smallest case of the recorded sweep (mean minus 3 sigma of 20 samples), against 197.3 mV as the timing was sized and 209.0 mV with this run's requirement and the guard; the precharge stays off until SAE falls, so that the aged amplifier decides at least 100 ps before the bitlines are restored (1,679.8 ps at fs and 85 C).

## Behavioural model

`model/zam_sram16x16.sv` is a real-number SystemVerilog model for Icarus (`model/README.md`). Its access time is the sum of the read path's stages, each from a block bench that the `model` bench simulates at the row's corner: CLK to the wordline and the wordline to SAE from the control block (the read path's core: header, control, decoder, row 15, the last drawn strip and the replica column and periphery, loaded by the slice), the bitline split and the amplifier's delay at two splits from the column block (the drawn strip, the extracted slice and the output driver, driven at the control block's edges), the output driver into 10 fF and 30 fF, and HOLD's release from the header. The same bench then times the transistor read path, with the extracted strip and slice, reading the farthest cell with Q moving both ways.

| Corner | Model | Read path | Error (the row) | Macro (`access`) | Model against the macro |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.841 ns | 0.830 ns | 1.28 % | 0.767 ns at -20 C, 0.776 ns at 85 C | 9.6 % and 8.4 % |
| ss, 1.62 V, -20 C | 1.305 ns | 1.302 ns | 0.18 % | 1.188 ns | 9.8 % |
| ff, 1.98 V, 85 C | 0.619 ns | 0.615 ns | 0.64 % | 0.578 ns | 7.1 % |
| sf, 1.62 V, 85 C | 1.016 ns | 1.017 ns | 0.07 % | 0.942 ns | 7.8 % |
| fs, 1.62 V, -20 C | 1.072 ns | 1.063 ns | 0.89 % | 0.982 ns | 9.2 % |

From the `model` and `access` benches of the CI run. The row compares the model with the read path, which is 6 to 10% slower than the macro (its shared lines carry the other strips' and slices' wiring on the drivers of one row and one slice), so the model runs 7.1 to 9.8% slow against the macro's access time: inside the specification's 10%, with little to spare at ss. The model's stages at ss, 1.62 V, -20 C (`model/zam_sram16x16_ss.params`, written by the `model` bench on this design): CLK to wordline 0.553 ns, wordline to SAE 0.341 ns, a split of 752 mV at SAE, SAE to the slice's output 0.335 ns and the output driver 0.075 ns into 10 fF. The model is for benches around the macro; every figure it gives is a model figure.

## Wake-up sequencer

`logic/zam_wake_seq.sv` sits between your logic and the macro (`logic/README.md`). It launches PD from a rising-edge flop, moves PD only at an edge where CE to the macro is low, and holds CE low with BUSY high at the edges before edge WAKE_CYCLES = 2 after PD falls, so that the first access is taken at the second edge exactly. You keep a request while BUSY is high, as with a ready signal.

| Figure | Result | Run |
|---|---|---|
| Bench failures (requests held in sleep and wake-up, no access while busy, first access at the second edge, data within 60 ns of PD falling, data kept across the sleep) | 0 | `sequencer_bench`, CI run, model at ss |
| First read's data after PD falls, in the model | 41.01 ns | the same run |
| Unknown outputs after reset | 0 | the same run |
| Routing violations, sky130hd stock flow | 0 | `sequencer_flow`, CI run |
| Worst slack at the slow and fast corners, 5% derate | 0.1355 ns (hold, fast corner) | the same run |

## Plots

The scripts and records are in `doc/plots/README.md`; `make plot-runs` remakes the runs (outside CI) and `make plots` the pictures. The plots of access time, SNM, duty factors, sense delay and wake-up come from the design before the array was drawn and were not made again on the drawn core or on the re-timed read path; the figures in the tables above come from the CI run of this design, on the drawn core.

![Access time against supply and temperature at ss and ff](plots/access.png)

Access time at ss and ff from `make sweep-access` (the macro's `access` bench, extracted slice, 2026-12-24).

![Read SNM butterfly](plots/snm.png)

Read SNM butterfly at tt, 1.62 V, 27 C, 20 mismatch samples and the nominal cell (`snm`, schematic bitcell).

![Duty factors](plots/duty.png)

Duty factors of the amplifier's devices under the flag workload (`sense_aging` at ss, -20 C, extracted amplifier).

![Fresh and aged sense delay](plots/sense_delay.png)

Fresh and aged sense delay from the same run.

![Wake-up](plots/wake.png)

Wake-up from power-down at ss, -20 C (`wake`, macro with the extracted slice).

![Core layout](core_layout.png)

The drawn core: the replica periphery and column on the left, four strips of the array above four slices (`make layout`, `make plot`).

![Slice layout](slice_layout.png)

The four-column slice.
