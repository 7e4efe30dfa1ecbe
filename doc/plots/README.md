# Datasheet plots

The plots show the macro's read access time, the bitcell's read stability, the sense amplifier's aging and the wake from power-down, each simulated on the SKY130 kit with `signoff sim`. A script under `scripts/` turns each run into a small record in this folder (or under `doc/sweeps/`), and draws the plot from that record. The record's first line names the script, the run and the netlist.

You redraw every plot from the committed records with:

```
make plots
```

It needs matplotlib (`requirements.txt`). The runs themselves are outside CI. `make sweep-access` runs the access sweep and writes `doc/sweeps/access.txt`, and `make plot-runs` runs the other benches and writes their records.

| Plot | Script | Record | Run (2026-12-24) | Netlist |
|---|---|---|---|---|
| `access.png` | `plot_access.py` | `doc/sweeps/access.txt` | `make sweep-access`: access at ss and ff, 1.62, 1.8 and 1.98 V, -20, 27 and 85 C | macro, extracted slice |
| `snm.png` | `plot_snm.py` | `snm.csv` | snm at tt, 1.62 V, 27 C, 20 samples and the nominal cell | bitcell schematic |
| `duty.png` | `plot_duty.py` | `duty.txt` | sense_aging at ss, 1.62 V, -20 C | extracted amplifier on the read path |
| `sense_delay.png` | `plot_sense_delay.py` | `sense_delay.csv` | the same sense_aging run | extracted amplifier, fresh and aged |
| `wake.png` | `plot_wake.py` | `wake.csv` | wake at ss, 1.62 V, -20 C | macro, extracted slice |

The exact commands stand in each script's header and in the Makefile.

## Access time

![Access time](access.png)

The access time is CLK rising to the last Q bit crossing VDD/2, with 10 fF on each output, over the reads that invert every bit. It is 2.029 ns at its slowest (ss, 1.62 V, -20 C) and 0.942 ns at its fastest (ff, 1.98 V, -20 C), against the specification's limit of 5 ns. From 1.62 V to 1.98 V it falls by 27 to 36%, and over the temperature range it moves by under 5%. At 1.62 V it is slowest cold, and at 1.98 V slowest hot.

## Read static noise margin

![Read SNM butterfly](snm.png)

The bitcell is held in read, with the wordline on and both bitlines at VDD. The nominal cell's margin is 426.2 mV. The 20 samples have a mean of 406.8 mV and a sigma of 13.85 mV, so the mean less four sigma is 351.4 mV against the specification's 40 mV.

## Duty factors

![Duty factors](duty.png)

Each bar is one transistor of the extracted amplifier, named as the extraction numbers it, with its stress duty factor under the flag workload (98% of reads return 0) and the threshold shift that the aged netlist gives it (30 mV at full stress). Seven PMOS and three NMOS sit above 0.89, and every other device below 0.14.

## Sense delay, fresh and aged

![Sense delay](sense_delay.png)

The sense delay runs from SAE rising through VDD/2 to the deciding output (OUTP for a 0, OUTN for a 1) falling through VDD/2, reading the farthest cell on the read path. The insets magnify the crossing.

| Read | Fresh | Aged | Rise |
|---|---|---|---|
| 0 | 157.7 ps | 158.9 ps | +0.75 % |
| 1 | 158.2 ps | 158.4 ps | +0.18 % |

## Wake-up

![Wake-up](wake.png)

The macro starts in power-down with a write in flight preset. PD falls at 40.35 ns, VDDP rises through the header's soft start, HOLD releases, and the first read, of word 0 at the second rising edge after PD falls, puts its data on Q 41.79 ns after PD fell (limit 60 ns).

## Input timing

The macro captures CE, WE, A and D in the kit's sky130_fd_sc_hd dfrtp flops on VDDP, on the rising edge of CLK. `make setup-hold` runs the `setup_hold` bench of `benches/timing/zamsense.toml` (outside CI) at ss, tt and ff and writes `doc/sweeps/setup_hold.txt`. The bench drives copies of the control with its header, the rows' decoder on AQ and the write drivers on DQ, each pin through 500 ohm with 100 ps edges. SAE is held low, so the access flop keeps what the first edge loads. For each input and each data value it loads the other value at one edge, then moves the input near the next edge. The flop passes when it takes the new value with its CLK-to-Q at most 10% over its value with the input settled long before. Eight bisection steps give each time to 7.8 ps, and the table gives the passing end, from CLK crossing VDD/2 at its pin to the input crossing VDD/2 at its pin. All four A bits and all 16 D bits move together, and the worst bit counts.

A positive setup is a change before CLK. A negative hold means that the input may change that long before CLK and the flop still takes its old value. The worse of the two data values is given, in ps.

| Input | Setup ss | Setup tt | Setup ff | Hold ss | Hold tt | Hold ff |
|---|---|---|---|---|---|---|
| CE | 175.2 | 91.5 | 62.3 | -42.4 | -29.0 | -15.3 |
| WE | 182.9 | 91.3 | 70.2 | -43.1 | -29.8 | -15.9 |
| A[3:0] | 182.9 | 91.3 | 70.2 | -43.1 | -29.8 | -15.9 |
| D[15:0] | 182.9 | 91.3 | 70.2 | -43.1 | -29.8 | -15.9 |

A 0 needs the longer setup at every corner, by 94 ps at ss, 46 to 47 ps at tt and 31 to 39 ps at ff. WE, A and D sit on the same flop cell and come out the same within the bisection's step.

PD may rise after a rising edge that starts a read no sooner than the time below, measured on the read path with the extracted slice. The read path reads the farthest cell's other value, writes the value and reads it back with PD rising after that edge. The read passes when the amplifier decides and Q15 crosses VDD/2 within 10% of their times with PD low, Q15 comes within a tenth of VDD of its value before HOLD clamps it, and the cell keeps its data. Eight steps give it to 15.6 ps.

| Corner | Read of 0 | Read of 1 | PD hold |
|---|---|---|---|
| ss | 0.615 ns | 1.552 ns | 1.552 ns |
| tt | 0.332 ns | 0.988 ns | 0.988 ns |
| ff | 0.236 ns | 0.767 ns | 0.767 ns |

A read of 1 binds, because Q must rise before HOLD clamps it low. A PD flop on CLK changes about 300 ps after its edge (as in the benches' sequences), well under these times, so PD must not rise at an edge that starts a read, as the port table of the macro says. The lead of PD's fall before the first access comes from the wake bench.
