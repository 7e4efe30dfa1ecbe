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
| Access time, CLK to Q, 10 fF on each output | @ACCESS@ | @ACCESS_WHERE@ | @CIRUN@, `access` | extracted slice |
| Wake-up, PD falling to the first read's data | @WAKE@ | @WAKE_WHERE@ | @CIRUN@, `wake` | extracted slice |
| Settling after PD falls (VDDP and the farthest column's bitlines within 2% of VDD, HOLD low) | @SETTLE@ | @SETTLE_WHERE@ | @CIRUN@, `wake` | extracted slice |
| First access after PD falls | at the second rising edge (WAKE_CYCLES = 2) | 39.65 ns after PD falls at 50 MHz, three times the slowest settling or more | | |
@SETUP_HOLD@

## Results

@RESULTS@

## Aging

The workload (`aging/flag.workload`) is continuous reads at 50 MHz, 98% of them returning '0' and 2% '1'. The `sense_aging` bench simulates one cycle of each kind on the read path with the macro's own control and replica timing, and takes each amplifier transistor's duty factor as the workload-weighted share of time that its gate drive (V_GS of an NMOS for PBTI, V_SG of a PMOS for NBTI) is at least VDD/2. An end-of-life threshold shift of 30 mV, scaled by each device's duty factor, goes into an aged copy of the amplifier. The devices that hold the '0' output between reads stress for nearly the whole time (duty factors up to 0.998), and their mirror images almost never (0.002), so the aged amplifier has a systematic offset that favours '0'.

@AGING@

The sense timing follows from these figures. The aged requirement on the split at SAE is the larger aged offset plus six offset sigmas, 8.42 + 6 x 13.84 = 91.5 mV. The replica path's five cells fire SAE where the farthest cell's split covers that requirement with a guard of 38 mV at the smallest case of the recorded sweep (fs, 85 C), and the precharge stays off until SAE falls, so that the aged amplifier decides at least 100 ps before the bitlines are restored.

## Behavioural model

`model/zam_sram16x16.sv` is a real-number SystemVerilog model for Icarus (`model/README.md`). Its access time is the sum of the read path's stages, each from a block bench that the `model` bench simulates at the row's corner: CLK to the wordline and the wordline to SAE from the control block (header, control, decoder, row 15's driver and cells, the replica path and the slice's gates), the bitline split and the amplifier's delay at two splits from the column block (the farthest column, the extracted slice and the output driver, driven at the control block's edges), the output driver into 10 fF and 30 fF, and HOLD's release from the header. The same bench then times the transistor read path, with the extracted slice, reading the farthest cell with Q moving both ways.

@MODEL@

## Wake-up sequencer

`logic/zam_wake_seq.sv` sits between your logic and the macro (`logic/README.md`). It launches PD from a rising-edge flop, moves PD only at an edge where CE to the macro is low, and holds CE low with BUSY high at the edges before edge WAKE_CYCLES = 2 after PD falls, so that the first access is taken at the second edge exactly. You keep a request while BUSY is high, as with a ready signal.

@SEQUENCER@

## Plots

@PLOTS@
