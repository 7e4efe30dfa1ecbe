# Power-up sweep

Run on 2026-12-24 with `make sweep-power-up`, on the schematic with the drawn slice (precharge, write driver and amplifier) from its extracted layout. It runs for each corner:

```
signoff sim signoff/zamsense.toml power_up --corner CORNER --at temp=-20,85 -j 2 --out build/sweep/power_up/CORNER
```

Each run ramps VDD from 0 V, writes and reads rows 15 and 0, and checks that no wordline, the replica wordline, SAE or WDEN passes 0.3 V before the first access. CPU is the time of the corner's call, signoff and both ngspice runs, halved.

| Corner | Temperature | Bits correct | Highest line before the first access (mV) | HOLD lead on the first access (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | -20 C | 64 | 295.6 | 67.88 | 270 |
| tt | 85 C | 64 | 252.9 | 74.32 | 270 |
| ss | -20 C | none | 317.1 | 57.74 | 205 |
| ss | 85 C | 64 | 278.7 | 64.98 | 205 |
| ff | -20 C | 64 | 271.5 | 76.29 | 224 |
| ff | 85 C | 64 | 230.1 | 81.97 | 224 |
| sf | -20 C | none | 311.7 | 57.43 | 202 |
| sf | 85 C | 64 | 264.0 | 67.37 | 202 |
| fs | -20 C | 64 | 268.7 | 62.53 | 211 |
| fs | 85 C | 64 | 245.8 | 67.32 | 211 |

## Margins

The highest line before the first access is 317.1 mV, at ss and -20 C, against the limit of 300 mV.
HOLD releases latest at sf and -20 C, 57.43 ns before the first access.
Runs without a bits figure: ss at -20 C, sf at -20 C.

## What each run's check said

- tt at -20 C: first access at 140.064 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.2956 V HOLD released at 72.19 ns with VDD at 1.293 V, 67.88 ns before the first access
- tt at 85 C: first access at 140.065 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.2529 V HOLD released at 65.75 ns with VDD at 1.177 V, 74.32 ns before the first access
- ss at -20 C: first access at 140.062 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.3171 V HOLD released at 82.32 ns with VDD at 1.328 V, 57.75 ns before the first access bits_correct is withheld because v(xdut.wden) reaches 0.317 V before the first access, over 0.3 V.
- ss at 85 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.2787 V HOLD released at 75.09 ns with VDD at 1.212 V, 64.98 ns before the first access
- ff at -20 C: first access at 140.066 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.2715 V HOLD released at 63.77 ns with VDD at 1.255 V, 76.29 ns before the first access
- ff at 85 C: first access at 140.066 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.2301 V HOLD released at 58.10 ns with VDD at 1.144 V, 81.97 ns before the first access
- sf at -20 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.3117 V HOLD released at 82.63 ns with VDD at 1.333 V, 57.43 ns before the first access bits_correct is withheld because v(xdut.wden) reaches 0.312 V before the first access, over 0.3 V.
- sf at 85 C: first access at 140.064 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.2640 V HOLD released at 72.69 ns with VDD at 1.174 V, 67.37 ns before the first access
- fs at -20 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.sae) at 0.2687 V HOLD released at 77.53 ns with VDD at 1.250 V, 62.53 ns before the first access
- fs at 85 C: first access at 140.063 ns; highest of the wordlines, the replica wordline, SAE and WDEN before it: v(xdut.wden) at 0.2458 V HOLD released at 72.74 ns with VDD at 1.173 V, 67.32 ns before the first access
