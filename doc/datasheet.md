# ZamSenseMacro datasheet

ZamSenseMacro is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the per-column defect and offset flags of an image sensor. It has one clocked port at up to 50 MHz, a single supply of 1.62 to 1.98 V over -20 to 85 C, and a power-down mode in which a PMOS header cuts off the periphery while the array keeps its data. A replica bitline times each read, and a StrongARM sense amplifier sits on each column's bitlines, with no column multiplexer.

The flag workload reads '0' in 98% of its cycles, so the amplifiers' transistors age unevenly. The sense timing is set from the aged amplifier: SAE fires once the farthest cell's bitline split covers the aged offset, six offset sigmas and a guard (see Aging).

Every figure below names the run that made it and whether it comes from the extracted slice (the amplifier, precharge and write driver drawn in Magic and extracted with their capacitance, the other cells as schematics), the schematic, or the behavioural model.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| CLK | input | Up to 50 MHz. A rising edge with CE high starts one access |
| CE | input | Access enable, sampled at the rising edge of CLK |
| WE | input | Write when high, read when low, sampled with CE |
| A[3:0] | input | Word address, sampled with CE |
| D[15:0] | input | Write data, sampled with CE |
| Q[15:0] | output | Read data, held until the next read; low while HOLD is high, unknown after a wake until the first read |
| PD | input | Power-down when high, data retained. Launch it from a rising-edge flop on CLK, change it only after an edge at which CE is low, and take the first access after PD falls at the second rising edge |

Drive every input from always-on logic on VDD. The wake-up sequencer `logic/zam_wake_seq.sv` (Wake-up sequencer below) keeps the PD and CE rules for you.

## Operation

**Read.** The input flops capture CE, WE and A at the rising edge. The control releases the precharge and raises the wordline; the selected cells and five replica cells discharge their bitlines. When the replica bitline trips its detector, SAE rises, the amplifiers decide, and the output drivers move Q. SAE ends the wordline, and the precharge returns once SAE falls.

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
| Access time, CLK to Q, 10 fF on each output | 2.029 ns at most | ss, 1.62 V, -20 C; 0.942 ns at ff, 1.98 V, -20 C | CI run of 2026-12-24, `access` | extracted slice |
| Wake-up, PD falling to the first read's data | 41.79 ns at most (limit 60 ns) | ss, 1.62 V, -20 C, first read at the second edge | CI run of 2026-12-24, `wake` | extracted slice |
| Settling after PD falls (VDDP and the farthest column's bitlines within 2% of VDD, HOLD low) | 8.98 ns at most (row: 13.2 ns) | ss, 1.62 V, 85 C | CI run of 2026-12-24, `wake` | extracted slice |
| First access after PD falls | at the second rising edge (WAKE_CYCLES = 2) | 39.65 ns after PD falls at 50 MHz, three times the slowest settling or more | | |

Setup and hold at the pins, against CLK rising through VDD/2, from `make setup-hold` (`signoff sim benches/timing/zamsense.toml setup_hold --corner ss,tt,ff`, 2026-12-24, record `doc/sweeps/setup_hold.txt`): the control's input flops on VDDP with their header, every pin through 500 ohm with 100 ps edges, the worse of the two data values, an 8-step bisection of 7.8 ps resolution. An input passes where its flop takes the right value with CLK-to-Q at most 10% over its settled value. A negative hold means the input may change that long before the edge. Schematic control (the kit's flops); PD's hold on the read path with the extracted slice.

| Input | Setup ss | Setup tt | Setup ff | Hold ss | Hold tt | Hold ff |
|---|---|---|---|---|---|---|
| CE | 175.2 ps | 91.5 ps | 62.3 ps | -42.4 ps | -29.0 ps | -15.3 ps |
| WE, A, D | 182.9 ps | 91.3 ps | 70.2 ps | -43.1 ps | -29.8 ps | -15.9 ps |
| PD, after an edge that starts a read | | | | 1.552 ns | 0.988 ns | 0.767 ns |

Keep each input stable from 0.2 ns before the edge to the edge at every corner. PD must stay low for at least 1.6 ns after an edge that starts a read (writes were not measured); a sequencer that moves PD only after an edge with CE low, as `logic/zam_wake_seq.sv` does, never comes near it. PD's lead before the first access is the settling above.

## Results

The rows of the specification and the project's own rows, from the whole `signoff run signoff/zamsense.toml` of the CI run of 2026-12-24 on a clean clone (see the README for its wall time and verdict). The worst value over the row's corners is given.

| Row | Limit | Result | Where | Bench | Source |
|---|---|---|---|---|---|
| Pattern proof, bits read back (checkerboard and inverse across a power-down) | at least 768 bits | 768 bits | every corner | `proof` | extracted slice |
| Read access time, CLK to Q, 10 fF on each output | at most 5 ns | 2.029 ns | ss, 1.62 V, -20 C | `access` | extracted slice |
| Split at SAE on the read path, mean minus 3 sigma | at least 0 mV | 159.6 mV | ss, -20 C, 20 samples | `sense_margin` | extracted slice |
| The same, against the aged requirement | at least 91.5 mV | 156.4 mV | fs, 85 C, 20 samples | `sense_margin` | extracted slice |
| Split at SAE in the macro, farthest column | at least 91.5 mV | 303.3 mV | fs, 85 C | `access` | extracted slice |
| Amplifier offset sigma, untrimmed | (term of the margin) | 13.84 mV | ss, 100 samples | `sa_offset` | extracted amplifier |
| Aged systematic offset | (term of the margin) | 6.96 mV | ss, -20 C | `sense_aging` | extracted amplifier |
| Sense margin: split less aged offset less 6 sigma | at least 0 mV | 69.6 mV | goal | | extracted slice |
| The same less a guard of 38 mV, at the smallest split | at least 0 mV | 28.4 mV | goal | | extracted slice |
| Aged read against a 6-sigma offset, both data values | 2 reads | 2 reads | ss and fs, -20 and 85 C | `sense_aging` | extracted amplifier, precharge and write driver |
| Aged decision before the precharge returns | at least 100 ps | 1,786.8 ps | fs, 85 C | `sense_aging` | the same |
| Aged sense delay rise | at most 15 % (stretch 8 %) | 0.746 % | ss, -20 C | `sense_aging` | extracted amplifier |
| Read SNM at 1.62 V, mean | at least 40 mV | 346.0 mV | sf, 85 C, 40 samples | `snm` | schematic |
| Read SNM at 1.62 V, sigma | at most 192.5 mV | 14.44 mV | fs, -20 C, 40 samples | `snm` | schematic |
| Read SNM, mean less 4 sigma | at least 40 mV | 288.2 mV | goal, every corner | `snm` | schematic |
| Wake-up, PD falling to the first read's data | at most 60 ns | 41.79 ns | ss, -20 C | `wake` | extracted slice |
| Settling after PD falls | at most 13.2 ns | 8.98 ns | ss, 85 C | `wake` | extracted slice |
| Power-down current, data retained | at most 5 uA (stretch 2 uA) | 0.996 uA | ff, 1.98 V, 85 C | `pd_current` | extracted slice |
| Average supply current, continuous reads at 50 MHz | at most 200 uA | 167.7 uA | tt | `read_current` | extracted slice |
| Power-up from VDD at 0 V, bits read back | at least 64 bits | 64 bits | fs, 85 C and sf, -20 C | `power_up` | extracted slice |
| HOLD release above a periphery PMOS's conduction | at least 150 mV | 207.1 mV | ss, -20 C | `hold_trip` | schematic |
| HOLD release level | at most 0.85 VDD | 0.682 VDD | sf, -20 C | `hold_trip` | schematic |
| Model against transistors, access time | at most 10 % | 3.63 % | ss | `model` | model against the read path with the extracted slice |
| Sequencer bench, failed checks | 0 | 0 | Icarus | `sequencer_bench` | model at ss |
| Sequencer reset test, unknown outputs | 0 | 0 | Icarus | `sequencer_bench` | RTL |
| Sequencer routing violations | 0 | 0 | sky130hd | `sequencer_flow` | routed layout |
| Sequencer slack, slow and fast corners, 5% derate | at least 0 ns | 0.1355 ns | hold, fast corner | `sequencer_flow` | routed layout |

The slice's own sign-off in the same run checked DRC and LVS of its four drawn cells, a sense delay of 0.176 ns and a precharge restore of 0.798 ns at ss on the extraction. Not run in CI: the read SNM on a drawn bitcell (the bitcell is a schematic), and the whole macro from one extracted layout (only the slice is drawn).

## Aging

The workload (`aging/flag.workload`) is continuous reads at 50 MHz, 98% of them returning '0' and 2% '1'. The `sense_aging` bench simulates one cycle of each kind on the read path with the macro's own control and replica timing, and takes each amplifier transistor's duty factor as the workload-weighted share of time that its gate drive (V_GS of an NMOS for PBTI, V_SG of a PMOS for NBTI) is at least VDD/2. An end-of-life threshold shift of 30 mV, scaled by each device's duty factor, goes into an aged copy of the amplifier. The devices that hold the '0' output between reads stress for nearly the whole time (duty factors up to 0.998), and their mirror images almost never (0.002), so the aged amplifier has a systematic offset that favours '0'.

| Figure | Fresh | Aged | Where | Run |
|---|---|---|---|---|
| SAE after the wordline, read path | 118.4 ps | | ss, -20 C | `sense_aging`, CI run |
| Sense delay, SAE to the deciding output, read of 0 | 157.7 ps | 158.9 ps (+0.75 %) | ss, -20 C | `sense_aging`, CI run |
| Sense delay, read of 1 | 158.2 ps | 158.4 ps (+0.18 %) | ss, -20 C | `sense_aging`, CI run |
| Systematic offset, larger of the two previous outputs | 1.10 mV | 6.96 mV (8.42 mV at 85 C) | ss | `sense_aging`, CI run |
| Offset sigma | 13.84 mV | (taken as fresh) | ss, 100 samples | `sa_offset`, CI run |

All on the extracted amplifier. The delay rise stays under 1% because the amplifier decides from a split of 150 mV or more, many times its aged offset, so the shifted thresholds change little of its regeneration; the offset, not the delay, sets the timing.

The sense timing follows from these figures. The aged requirement on the split at SAE is the larger aged offset plus six offset sigmas, 8.42 + 6 x 13.84 = 91.5 mV. The replica path's five cells fire SAE where the farthest cell's split covers that requirement with a guard of 38 mV at the smallest case of the recorded sweep (fs, 85 C), and the precharge stays off until SAE falls, so that the aged amplifier decides at least 100 ps before the bitlines are restored.

## Behavioural model

`model/zam_sram16x16.sv` is a real-number SystemVerilog model for Icarus (`model/README.md`). Its access time is the sum of the read path's stages, each from a block bench that the `model` bench simulates at the row's corner: CLK to the wordline and the wordline to SAE from the control block (the read path's core: header, control, decoder, row 15, the farthest column and the replica path, loaded by the slice), the bitline split and the amplifier's delay at two splits from the column block (the farthest column, the extracted slice and the output driver, driven at the control block's edges), the output driver into 10 fF and 30 fF, and HOLD's release from the header. The same bench then times the transistor read path, with the extracted slice, reading the farthest cell with Q moving both ways.

| Corner | Model | Read path | Error | Macro (`access`) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.263 ns | 1.279 ns | 1.26 % | 1.298 ns at -20 C, 1.317 ns at 85 C |
| ss, 1.62 V, -20 C | 1.926 ns | 1.999 ns | 3.63 % | 2.029 ns |
| ff, 1.98 V, 85 C | 0.954 ns | 0.956 ns | 0.15 % | 0.977 ns |
| sf, 1.62 V, 85 C | 1.516 ns | 1.556 ns | 2.55 % | 1.592 ns |
| fs, 1.62 V, -20 C | 1.575 ns | 1.601 ns | 1.59 % | 1.646 ns |

From the `model` and `access` benches of the CI run. The model's stages at ss, 1.62 V, -20 C (`model/zam_sram16x16_ss.params`): CLK to wordline 1.087 ns, wordline to SAE 0.137 ns, a split of 227 mV at SAE, SAE to the slice's output 0.563 ns and the output driver 0.140 ns into 10 fF. The model is for benches around the macro; every figure it gives is a model figure.

## Wake-up sequencer

`logic/zam_wake_seq.sv` sits between your logic and the macro (`logic/README.md`). It launches PD from a rising-edge flop, moves PD only at an edge where CE to the macro is low, and holds CE low with BUSY high at the edges before edge WAKE_CYCLES = 2 after PD falls, so that the first access is taken at the second edge exactly. You keep a request while BUSY is high, as with a ready signal.

| Figure | Result | Run |
|---|---|---|
| Bench failures (requests held in sleep and wake-up, no access while busy, first access at the second edge, data within 60 ns of PD falling, data kept across the sleep) | 0 | `sequencer_bench`, CI run, model at ss |
| First read's data after PD falls, in the model | 41.63 ns | the same run |
| Unknown outputs after reset | 0 | the same run |
| Routing violations, sky130hd stock flow | 0 | `sequencer_flow`, CI run |
| Worst slack at the slow and fast corners, 5% derate | 0.1355 ns (hold, fast corner) | the same run |

## Plots

The scripts and records are in `doc/plots/README.md`; `make plot-runs` remakes the runs (outside CI) and `make plots` the pictures.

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

![Slice layout](slice_layout.png)

The four-column slice (`make layout`, `make plot`).
