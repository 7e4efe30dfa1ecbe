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

RESULTS_TABLE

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

`make signoff` runs the whole sign-off (about half an hour on 8 cores), and `.ci/run` does all three after installing what it needs.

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
