# ZamSenseMacro datasheet

ZamSenseMacro is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the per-column defect and offset flags of an image sensor. It has one clocked port at up to 50 MHz, a single supply of 1.62 to 1.98 V over -20 to 85 C, and a power-down mode in which a PMOS header cuts off the periphery while the array keeps its data. A replica bitline times each read, and a StrongARM sense amplifier sits on each column's bitlines, with no column multiplexer.

The flag workload reads '0' in 98% of its cycles, so the amplifiers' transistors age unevenly. The sense timing is set from the aged amplifier: SAE fires once the farthest cell's bitline split covers the aged offset, six offset sigmas and a guard (see Aging).

Every figure below names the run that made it and whether it comes from the extracted core (the replica periphery and column, the array's four strips and the four slices drawn in Magic and extracted with their capacitance; the header, control, decoder, wordline drivers and output drivers as schematics), the read path with one extracted strip and slice, the schematic, or the behavioural model. Figures from the run of 2026-12-24 come from the design before the array was drawn, with the slice extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| CLK | input | Up to 50 MHz. A rising edge with CE high starts one access, which CLK must stay high for at least 3 ns to complete. The input latches are transparent while CLK is low |
| CE | input | Access enable, sampled at the rising edge of CLK |
| WE | input | Write when high, read when low, sampled with CE |
| A[3:0] | input | Word address, sampled with CE |
| D[15:0] | input | Write data, sampled with CE |
| Q[15:0] | output | Read data, held until the next read; low while HOLD is high, unknown after a wake until the first read |
| PD | input | Power-down when high, data retained. Launch it from a rising-edge flop on CLK, change it only after an edge at which CE is low, and take the first access after PD falls at the second rising edge |

Drive every input from always-on logic on VDD. The wake-up sequencer `logic/zam_wake_seq.sv` (Wake-up sequencer below) keeps the PD and CE rules for you.

## Operation

**Read.** The input latches are transparent while CLK is low and hold CE, WE, A and D from the rising edge, so the row decoder settles before the edge. The edge starts the access: the control releases the precharge and raises the wordline; the selected cells and six replica cells discharge their bitlines. When the replica bitline trips its detector, SAE rises, the amplifiers decide, and the output drivers move Q. The detector also raises DONE, which ends the wordline, and the precharge returns once SAE falls.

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
| Clock high time | at least 3 ns | the access is enabled only while CLK is high, and a write's wordline pulse lasts 2.46 ns at fs, 1.62 V, -20 C (1.51 ns at ff, 1.98 V, 85 C) | `signoff sim signoff/zamsense.toml write_margin --corner fs --at temp=-20 --samples 0` | extracted strip and slice, schematic control |
| Access time, CLK to Q, 10 fF on each output | 2.372 ns at most | ss, 1.62 V, -20 C; 1.077 ns at ff, 1.98 V, -20 C | CI run of 2026-12-25, `access` | extracted core |
| Wake-up, PD falling to the first read's data | 42.04 ns at most (limit 60 ns) | ss, 1.62 V, -20 C, first read at the second edge | CI run of 2026-12-25, `wake` | extracted core |
| Settling after PD falls (VDDP and the farthest column's bitlines within 2% of VDD, HOLD low) | 9.05 ns at most (row: 13.2 ns) | ss, 1.62 V, 85 C | CI run of 2026-12-25, `wake` | extracted core |
| First access after PD falls | at the second rising edge (WAKE_CYCLES = 2) | 39.65 ns after PD falls at 50 MHz, three times the slowest settling or more | | |

The input latches of the re-timed control (transparent while CLK is low) move the decode into the setup time, so the setup of A grows by the predecoder's delay. `make setup-hold` follows the latches (design notes, "The setup and hold bench named cells that the drawn strip replaced") but has not been run on them: the table below still gives the flop-based control's figures, and the setup of A on the latched control is not measured yet.

Setup and hold at the pins of the flop-based control, against CLK rising through VDD/2, from `make setup-hold` on the design before the array was drawn (not run again on the drawn core or the re-timed read path) (`signoff sim benches/timing/zamsense.toml setup_hold --corner ss,tt,ff`, 2026-12-24, record `doc/sweeps/setup_hold.txt`): the control's input flops on VDDP with their header, every pin through 500 ohm with 100 ps edges, the worse of the two data values, an 8-step bisection of 7.8 ps resolution. An input passes where its flop takes the right value with CLK-to-Q at most 10% over its settled value. A negative hold means the input may change that long before the edge. Schematic control (the kit's flops); PD's hold on the read path with the extracted slice.

| Input | Setup ss | Setup tt | Setup ff | Hold ss | Hold tt | Hold ff |
|---|---|---|---|---|---|---|
| CE | 175.2 ps | 91.5 ps | 62.3 ps | -42.4 ps | -29.0 ps | -15.3 ps |
| WE, A, D | 182.9 ps | 91.3 ps | 70.2 ps | -43.1 ps | -29.8 ps | -15.9 ps |
| PD, after an edge that starts a read | | | | 1.552 ns | 0.988 ns | 0.767 ns |

Keep each input stable from 0.2 ns before the edge to the edge at every corner. PD must stay low for at least 1.6 ns after an edge that starts a read (writes were not measured); a sequencer that moves PD only after an edge with CE low, as `logic/zam_wake_seq.sv` does, never comes near it. PD's lead before the first access is the settling above.

## Results

The rows of the specification and the project's own rows, from the whole `signoff run signoff/zamsense.toml` of the CI run of 2026-12-25 on a clean clone (see the README for its wall time and verdict). The worst value over the row's corners is given.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Pattern proof, bits read back (typical) | at least 768 bits | 768 bits | tt | extracted core |
| Pattern proof, bits read back | at least 768 bits | 768 bits | tt, ss, ff, sf and fs | extracted core |
| Read access time, CLK to Q, 10 fF on each output | at most 5 ns | 2.372 ns | ss, 1.62 V, -20 C | extracted core |
| Bitline differential at sense enable, mean minus 3 sigma | at least 0 mV | 727.4 mV | ss, -20 C, 20 samples | extracted strip and slice |
| The same, at the smallest split of the sweep | at least 93.3 mV (aged requirement) | 489.2 mV | fs, 85 C, 20 samples | extracted strip and slice |
| Split at SAE in the macro, farthest column | at least 93.3 mV | 796.6 mV | fs, 85 C | extracted core |
| Sense amplifier offset sigma, untrimmed | (term of the margin) | 13.91 mV | ss, 100 samples | extracted amplifier in the extracted strip's column |
| Aged systematic offset of the sense amplifier | (term of the margin) | 8.18 mV (9.89 mV at 85 C) | ss, -20 C | extracted amplifier |
| Sense margin, differential minus aged offset minus 6 sigma | at least 0 mV | 635.8 mV | goal of the three rows above | |
| The same less the guard of 104 mV, at the smallest split | at least 0 mV | 293.6 mV | goal | |
| Aged 6-sigma read of the farthest cell, both data values | 2 reads | 2 reads | ss and fs, -20 and 85 C | extracted strip and slice cells |
| Aged read, SAE to decision against SAE to precharge | at least 100 ps apart | 1,812.4 ps | fs, 85 C | the same |
| Read SNM at 1.62 V, mean | at least 40 mV | 351.7 mV | sf, 85 C, 40 samples | extracted bitcell |
| Read SNM at 1.62 V, sigma | at most 192.5 mV | 17.79 mV | ss, 85 C, 40 samples | extracted bitcell |
| Read SNM, mean minus 4 sigma | at least 40 mV | 280.5 mV | goal over every corner | extracted bitcell |
| Aged sense delay rise | at most 15 % (stretch 8 %) | 0.764 % | ss, -20 C | extracted amplifier |
| Wake-up, PD falling to first valid data | at most 60 ns | 42.04 ns | ss, -20 C | extracted core |
| Settling after PD falls, a third of the wait to the second edge | at most 13.2 ns | 9.05 ns | ss, 85 C | extracted core |
| Power-down current, data retained | at most 5 uA (stretch 2 uA) | 1.121 uA | ff, 1.98 V, 85 C | extracted core |
| Average supply current, continuous reads at 50 MHz | at most 200 uA | 178.3 uA | tt | extracted core |
| Power-up from VDD at 0 V, bits read back | at least 64 bits | 64 bits | fs, 85 C and sf, -20 C | extracted core |
| HOLD release above a periphery PMOS's conduction | at least 150 mV | 207.1 mV | ss, -20 C | schematic header |
| HOLD release level | at most 0.85 VDD | 0.682 VDD | sf, -20 C | schematic header |
| Write trip voltage of the farthest cell, wordline at VDD, mean minus 4 sigma | at least 0.1 VDD (0.162 V) | 0.228 V | fs, 85 C, 20 samples (0.268 V at fs, -20 C; 0.527 V at ff, 85 C against 0.198 V) | extracted strip and slice |
| Write pulse (mean minus 4 sigma) less twice the flip time (mean plus 4 sigma) | at least 0 ns | 1.014 ns | ff, 85 C, 20 samples (1.516 ns at fs, -20 C) | extracted strip and slice |
| Model against transistors, access time error | at most 10 % | 2.36 % | ff (every corner, 1.28 to 2.36 %) | model against the read path |
| Sequencer bench around the model, failed checks | 0 | 0 | Icarus, model at ss | model |
| Sequencer reset test, unknown outputs | 0 | 0 | Icarus | RTL |
| Sequencer through the stock flow, routing violations | 0 | 0 | sky130hd, routed | routed layout |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1355 ns | hold at the fast corner | routed layout |

The drawn cells' own sign-off in the same run (`signoff/zam_drawn.toml`) checked DRC and LVS of the nine drawn cells, the core with VDD and VDDP as separate ports, and their rows on the extraction (README). Not run in CI: the whole macro from one extracted layout (the header, control, decoder, wordline drivers and output drivers are not drawn yet), the crossings and the setup and hold runs on the drawn core.

## Aging

The workload (`aging/flag.workload`) is continuous reads at 50 MHz, 98% of them returning '0' and 2% '1'. The `sense_aging` bench simulates one cycle of each kind on the read path with the macro's own control and replica timing, and takes each amplifier transistor's duty factor as the workload-weighted share of time that its gate drive (V_GS of an NMOS for PBTI, V_SG of a PMOS for NBTI) is at least VDD/2. An end-of-life threshold shift of 30 mV, scaled by each device's duty factor, goes into an aged copy of the amplifier. The devices that hold the '0' output between reads stress for nearly the whole time (duty factors up to 0.998), and their mirror images almost never (0.002), so the aged amplifier has a systematic offset that favours '0'.

| Figure | Fresh | Aged | Where | Run |
|---|---|---|---|---|
| SAE after the wordline, read path | 473.4 ps | | ss, -20 C | `sense_aging`, CI run |
| Sense delay, SAE to the deciding output, read of 0 | 176.4 ps | 177.7 ps (+0.76 %) | ss, -20 C | `sense_aging`, CI run |
| Sense delay, read of 1 | 179.1 ps | 179.8 ps (+0.36 %) | ss, -20 C | `sense_aging`, CI run |
| Systematic offset, larger of the two previous outputs | 0.37 mV | 8.18 mV (9.89 mV at 85 C) | ss | `sense_aging`, CI run |
| Offset sigma | 13.91 mV | (taken as fresh) | ss, 100 samples | `sa_offset`, CI run |

All on the extracted amplifier, on the read path with the extracted strip. The delay rise stays under 1% because the amplifier decides from a split of several hundred mV, many times its aged offset, so the shifted thresholds change little of its regeneration; the offset, not the delay, sets the timing.

The sense timing follows from these figures. The aged requirement on the split at SAE is the larger aged offset plus six offset sigmas, 9.89 + 6 x 13.91 = 93.3 mV, with a stated guard of 104 mV (two standard errors of the fixed-seed statistics). On the drawn loads the replica path fires SAE late, where the farthest cell's split is 489.2 mV at the smallest case of the recorded sweep (fs, 85 C, mean minus 3 sigma), five times the requirement and its guard, and the precharge stays off until SAE falls, so that the aged amplifier decides at least 100 ps before the bitlines are restored. The re-timed replica path (README, Sense timing on the drawn loads) brings that split to 218.0 mV against 198.8 mV, the requirement of 94.8 mV at its new timing and the guard (`signoff sim signoff/zamsense.toml sense_margin --corner fs --at temp=85 --samples 20` and `sense_aging --corner ss --at temp=-20,85`, outside CI); the other figures of this section are still the CI run's.

## Behavioural model

`model/zam_sram16x16.sv` is a real-number SystemVerilog model for Icarus (`model/README.md`). Its access time is the sum of the read path's stages, each from a block bench that the `model` bench simulates at the row's corner: CLK to the wordline and the wordline to SAE from the control block (the read path's core: header, control, decoder, row 15, the last drawn strip and the replica column and periphery, loaded by the slice), the bitline split and the amplifier's delay at two splits from the column block (the drawn strip, the extracted slice and the output driver, driven at the control block's edges), the output driver into 10 fF and 30 fF, and HOLD's release from the header. The same bench then times the transistor read path, with the extracted strip and slice, reading the farthest cell with Q moving both ways.

| Corner | Model | Read path | Error | Macro (`access`) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.597 ns | 1.574 ns | 1.42 % | 1.501 ns at -20 C, 1.510 ns at 85 C |
| ss, 1.62 V, -20 C | 2.563 ns | 2.524 ns | 1.57 % | 2.372 ns |
| ff, 1.98 V, 85 C | 1.191 ns | 1.163 ns | 2.36 % | 1.124 ns |
| sf, 1.62 V, 85 C | 1.954 ns | 1.929 ns | 1.28 % | 1.844 ns |
| fs, 1.62 V, -20 C | 2.032 ns | 1.993 ns | 1.96 % | 1.899 ns |

From the `model` and `access` benches of the CI run. The model's stages at ss, 1.62 V, -20 C (`model/zam_sram16x16_ss.params`, from the drawn core): CLK to wordline 1.239 ns, wordline to SAE 0.498 ns, a split of 1,184 mV at SAE, SAE to the slice's output 0.670 ns and the output driver 0.160 ns into 10 fF. The model is for benches around the macro; every figure it gives is a model figure.

## Wake-up sequencer

`logic/zam_wake_seq.sv` sits between your logic and the macro (`logic/README.md`). It launches PD from a rising-edge flop, moves PD only at an edge where CE to the macro is low, and holds CE low with BUSY high at the edges before edge WAKE_CYCLES = 2 after PD falls, so that the first access is taken at the second edge exactly. You keep a request while BUSY is high, as with a ready signal.

| Figure | Result | Run |
|---|---|---|
| Bench failures (requests held in sleep and wake-up, no access while busy, first access at the second edge, data within 60 ns of PD falling, data kept across the sleep) | 0 | `sequencer_bench`, CI run, model at ss |
| First read's data after PD falls, in the model | 42.26 ns | the same run |
| Unknown outputs after reset | 0 | the same run |
| Routing violations, sky130hd stock flow | 0 | `sequencer_flow`, CI run |
| Worst slack at the slow and fast corners, 5% derate | 0.1355 ns (hold, fast corner) | the same run |

## Plots

The scripts and records are in `doc/plots/README.md`; `make plot-runs` remakes the runs (outside CI) and `make plots` the pictures. The plots of access time, SNM, duty factors, sense delay and wake-up come from the design before the array was drawn and were not made again on the drawn core or on the re-timed read path; the figures in the tables above come from the CI run on the re-timed, drawn core.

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
