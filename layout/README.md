# Slice layout

`zam_slice4.tcl` draws the four-column periphery slice of ZamSenseMacro in Magic: in each column a precharge and equalize cell, a write driver and a StrongARM sense amplifier, as in the schematics of `cells/` and `spice/zam_slice4.spice`. You get the leaf cells `zam_precharge`, `zam_wdrv` and `zam_sa` and the slice `zam_slice4` as `.mag` and `.gds` in `build/layout/`.

![Slice layout](../doc/slice_layout.png)

## The design

The column pitch is 6.0 um. Each cell is one column wide, with x = 0 at the column's centre, and the column stacks from the array side down: precharge (2.6 um), write driver (4.26 um), amplifier (14.07 um). The slice is 24.0 by 20.94 um. BL and BLB run through all three cells on metal2 at x = -2.65 and 2.65 um. The rails (VDDP, VSS) and the control lines (PCHB, WDEN, SAE) are metal1 across the whole pitch with their taps under them, so the columns abut; in each column a metal3 strap joins the amplifier's VDDP to the write driver's.

The array is not drawn. A bitcell that is to sit on these bitlines must fit the 6.0 um pitch, or the slice is drawn again at the bitcell's pitch.

- **Precharge**: one PMOS strip, VDDP | MPL | BL | MEQ | BLB | MPR | VDDP, gates joined above to PCHB.
- **Write driver**: one NMOS strip, BL | WDEN | nbl | db | VSS | D | nblb | WDEN | BLB, with the D inverter beside it. D comes in on metal2.
- **Amplifier**, from the bottom: the output buffers and the NOR latch as a pair of mirrored standard-cell-like strips, the four reset PMOS, the latch PMOS, the latch NMOS, the input pair and the tail.
  - The input pair XMINP/XMINN (4/0.3 um) is four 2/0.3 um fingers in one row, A B | B A, in two mirrored islands that share their tail contacts. The NMOS latch pair XMLN/XMLP (2/0.3 um) is four 1/0.3 um one-gate islands in the same order. Every finger thus has the same diffusion around it, and the centroids of both devices coincide.
  - Dummy poly lines at the row ends give the outer fingers the 0.84 um poly neighbour that the inner ones see. They are no devices, so nothing is left for LVS to drop.
  - The latch PMOS are four 0.5/0.15 um fingers under the NMOS latch, on the same gate lines, and the cross-coupling runs on two metal1 lines between them. The resets, buffers and the NOR latch stand side by side in mirrored pairs.

The script paints the devices directly with a few helpers (a rectangle and its mirror, contacts, vias, labelled pins). It has no router.

## Ports

| Cell | Ports | Where |
|---|---|---|
| zam_slice4 | BL0..3, BLB0..3 | metal2 tracks through every cell |
| | D0..3 | metal2, write driver |
| | QB0..3 | metal1 QB line of each amplifier |
| | PCHB, WDEN, SAE | metal1 lines across the slice |
| | VDDP, VSS | metal1 rails |
| zam_sa | BL BLB SAE Q QB VDDP VSS | as above; Q and QB on the NOR latch's lines |
| zam_wdrv | BL BLB WDEN D VDDP VSS | |
| zam_precharge | BL BLB PCHB VDDP | |

The amplifier's outn, outp, x1 and x2 keep the schematic's names in the extraction (`xsa0_outn` and so on in the slice), so benches can probe them.

## Building it

You need Magic and the sky130A kit under `PDK_ROOT`. From the project's root:

```
make layout        # build/layout/*.mag and *.gds, with Magic's DRC count for each cell
make plot          # doc/slice_layout.png, with the klayout module of $PYTHON_EXE
signoff run signoff/zam_slice4.toml -j 2
```

`make layout` stops with a message if Magic or the kit is missing.

## Results

Every figure below is from `signoff run signoff/zam_slice4.toml -j 2`, which ended SIGNOFF PASS. They come from the extracted layout, with capacitance only.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation in any of the four cells |
| LVS | zam_precharge 3 devices, zam_wdrv 6, zam_sa 23, zam_slice4 128, all ports matching |
| Extracted wiring | zam_sa 26.2 fF, zam_slice4 151.3 fF |
| Area | zam_sa 84.5 um2, zam_slice4 502.6 um2 |
| Planted fault (BLB gates' contact left out) | caught by LVS of zam_sa |

| Row | Limit | tt | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C |
|---|---|---|---|---|
| Sense delay, SAE to the falling output, 50 mV on 18 fF bitlines | at most 0.3 ns | 0.134 ns | 0.186 ns | 0.109 ns |
| Restore after a write, PCHB falling to both bitlines within 10 mV of VDDP | at most 2.0 ns | 0.592 ns | 0.802 ns | 0.485 ns |

For comparison, `signoff sim signoff/zam_slice4.toml sa_delay --corner ss -j 2 --schematic` gave 0.126 ns and the restore bench 0.761 ns on the schematic: the wiring slows the amplifier by about half.

In the extraction each bitline carries 5.1 to 5.9 fF of the slice's wiring, and SAE 17.3 fF across the four columns. x1 carries 2.75 fF and x2 1.71 fF, because the x1 link spans both halves of the input row. That imbalance is why the amplifier that reads BL high (outn falls) is 24 ps slower at ss than the one that reads BLB high.
