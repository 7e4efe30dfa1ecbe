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
