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

Every figure below comes from the schematic (no layout is drawn yet), from the whole `signoff run signoff/zamsense.toml` that `.ci/run` made on a clean clone. That run took 1,944 s of wall time on 8 cores and ended SIGNOFF OPEN, with the open items of `signoff/pending`. The worst value over the row's corners is given.

| Row | Limit | Result | Where |
|---|---|---|---|
| Pattern proof, bits read back (typical) | at least 768 bits | 768 bits | tt |
| Pattern proof, bits read back | at least 768 bits | 768 bits | tt, ss, ff, sf and fs |
| Read access time, CLK to Q, 10 fF on each output | at most 5 ns | 2.217 ns | ss, 1.62 V, -20 C |
| Bitline differential at sense enable, mean minus 3 sigma | at least 0 mV | 899.9 mV | ss, 20 samples |
| Sense amplifier offset sigma, untrimmed | (term of the margin) | 9.46 mV | ss, 100 samples |
| Aged systematic offset of the sense amplifier | (term of the margin) | 27.95 mV | ss, -20 C |
| Sense margin, differential minus aged offset minus 6 sigma | at least 0 mV | 815.2 mV | goal of the three rows above |
| Read SNM at 1.62 V, mean | at least 40 mV | 346.0 mV | sf, 85 C, 40 samples |
| Read SNM at 1.62 V, sigma | at most 192.5 mV | 14.44 mV | fs, -20 C, 40 samples |
| Read SNM, mean minus 4 sigma | at least 40 mV | 288.2 mV | goal over every corner |
| Aged sense delay rise | at most 15 % (stretch 8 %) | 2.61 % | ss, -20 C |
| Wake-up, PD falling to first valid data | at most 60 ns | 41.79 ns | ss, -20 C |
| Power-down current, data retained | at most 5 uA (stretch 2 uA) | 0.997 uA | ff, 1.98 V, 85 C |
| Average supply current, continuous reads at 50 MHz | at most 200 uA | 160.5 uA | tt |
| HOLD release above a periphery PMOS's conduction | at least 150 mV | 207.1 mV | ss, -20 C |
| HOLD release level | at most 0.85 VDD | 0.682 VDD | sf, -20 C |
| Model against transistors, access time | at most 10 % | not built yet | |
| Sequencer bench, reset test, routing and slack | 0 failures, 0 unknowns, 0 violations, slack of at least 0 ns | not built yet | |

What was not run: the slice layout with its DRC, LVS and extraction, the behavioural model, the wake-up sequencer, the planted faults, and the crossing runs outside CI (fs at 85 C, sf at -20 C, ss at 85 C). Each stands in `signoff/pending` with its reason.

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

You need ngspice, xschem, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the open items stand in `signoff/pending`, each with its reason.

The main job writes and reads the checkerboard and its inverse across one power-down and wake, at the typical corner:

```
make proof
```

The tests build the netlists from source and run pytest:

```
make test
```

`make signoff` runs the whole sign-off (about 166 CPU minutes, see Run time), and `.ci/run` does all three after installing what it needs.

## Run time

The table gives the CPU time (user plus system) of each bench on the extracted slice, the drawn cells simulated from their extraction as in every run of `signoff/zamsense.toml`. One run at tt is the ngspice run of `signoff sim signoff/zamsense.toml BENCH --corner tt -j 2` (the mean over the row's temperatures where it has two); for the benches of many short runs it is the command's total under `/usr/bin/time -v` divided by its runs. The runs in the whole sign-off are the corners, temperatures and samples of the bench's rows in `signoff/zamsense.toml` and `signoff/zamsense.limits.toml`, where rows on the same bench share their runs. The sign-off minutes are those runs times the run at tt. Each was measured once, on 8 shared cores, so take them to about 10%.

| Bench | Runs in the whole sign-off | CPU seconds of one run at tt | CPU minutes in the whole sign-off |
|---|---|---|---|
| proof | 5 (every corner) | 661 | 55 |
| access | 10 (every corner, -20 and 85 C) | 146 | 24 |
| wake | 10 (every corner, -20 and 85 C) | 150 | 25 |
| pd_current | 1 (ff) | 325 | 5.4 |
| read_current | 1 (tt) | 123 | 2.1 |
| snm | 400 (every corner, -20 and 85 C, 40 samples) | 0.76 | 5.1 |
| sense_margin | 40 (ss at -20 C and fs at 85 C, 20 samples) | 20.9 | 14 |
| sa_offset | 100 (ss, 100 samples) | 1.5 | 2.6 |
| sense_aging | 4 (ss and fs, -20 and 85 C) | 372 | 25 |
| hold_trip | 10 (every corner, -20 and 85 C) | 1.4 | 0.2 |
| power_up | 2 (fs at 85 C, sf at -20 C) | 235 | 7.8 |
| total | | | 166 |

The macro benches take a largest step of 2 ns, with breakpoints every 250 ps across each VDDP ramp and, in the access bench, every 50 ps through each read (design notes, "A long time step flipped bitcells in the wake bench" and "The access bench's sense timing followed the time step"). With the former largest step of 0.1 ns throughout, one run at tt took 1,294 s (proof), 163 s (access), 297 s (wake), 636 s (pd_current) and 226 s (read_current), and the macro benches together took about 199 CPU minutes of the sign-off, where they now take about 112.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols, each size with its reason |
| `spice/` | The levels above the cells: array (written by `scripts/make_array.py`), control, slice, read path and macro top |
| `benches/` | ngspice decks of the benches, their cycle sequences and generated stimuli, and the aging decks |
| `aging/` | The flag workload |
| `zamsense/` | Measurements, the duty-factor measurement and the aged-netlist generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review and the design notes |
