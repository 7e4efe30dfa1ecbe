# Power-up sweep

Run on 2026-12-24 with `make sweep-power-up`, on the schematic with the drawn slice (precharge, write driver and amplifier) from its extracted layout. It runs for each corner:

```
signoff sim signoff/zamsense.toml power_up --corner CORNER --at temp=-20,85 -j 2 --out build/sweep/power_up/CORNER
```

Each run ramps VDD from 0 V, writes and reads rows 15 and 0, and checks that no wordline, the replica wordline, SAE or WDEN passes 0.3 V before the first access. CPU is the time of the corner's call, signoff and both ngspice runs, halved.

| Corner | Temperature | Bits correct | Highest line before the first access (mV) | HOLD lead on the first access (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | -20 C | 64 | 56.7 | 67.71 | 235 |
| tt | 85 C | 64 | 60.9 | 74.16 | 235 |
| ss | -20 C | 64 | 52.4 | 57.62 | 216 |
| ss | 85 C | 64 | 57.3 | 64.86 | 216 |
| ff | -20 C | 64 | 63.0 | 76.07 | 208 |
| ff | 85 C | 64 | 61.5 | 81.79 | 208 |
| sf | -20 C | 64 | 51.2 | 57.34 | 190 |
| sf | 85 C | 64 | 50.8 | 67.29 | 190 |
| fs | -20 C | 64 | 69.6 | 62.38 | 198 |
| fs | 85 C | 64 | 69.9 | 67.25 | 198 |

## Margins

The highest line before the first access is 69.9 mV, at fs and 85 C, against the limit of 300 mV.
HOLD releases latest at sf and -20 C, 57.34 ns before the first access.
Runs without a bits figure: none.

## What each run's check said

- tt at -20 C: first access at 140.064 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl15) at 0.0567 V HOLD released at 72.35 ns with VDD at 1.296 V, 67.71 ns before the first access
- tt at 85 C: first access at 140.065 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl3) at 0.0609 V HOLD released at 65.90 ns with VDD at 1.180 V, 74.16 ns before the first access
- ss at -20 C: first access at 140.062 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl15) at 0.0524 V HOLD released at 82.44 ns with VDD at 1.330 V, 57.62 ns before the first access
- ss at 85 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl7) at 0.0573 V HOLD released at 75.20 ns with VDD at 1.213 V, 64.86 ns before the first access
- ff at -20 C: first access at 140.066 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl15) at 0.0630 V HOLD released at 64.00 ns with VDD at 1.260 V, 76.07 ns before the first access
- ff at 85 C: first access at 140.066 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl0) at 0.0615 V HOLD released at 58.27 ns with VDD at 1.148 V, 81.79 ns before the first access
- sf at -20 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl7) at 0.0512 V HOLD released at 82.72 ns with VDD at 1.334 V, 57.34 ns before the first access
- sf at 85 C: first access at 140.064 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl7) at 0.0508 V HOLD released at 72.77 ns with VDD at 1.175 V, 67.29 ns before the first access
- fs at -20 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl15) at 0.0696 V HOLD released at 77.68 ns with VDD at 1.253 V, 62.38 ns before the first access
- fs at 85 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wl0) at 0.0699 V HOLD released at 72.81 ns with VDD at 1.174 V, 67.25 ns before the first access
