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
- **Bitline coupling**: while the amplifier decides, BL and BLB float, and every net that switches at SAE kicks them through its coupling. The layout keeps each bitline's coupling to a net equal to the other bitline's coupling to its mirror (x1 against x2, outn against outp), so the kicks cancel in the differential:
  - SAE runs down to the resets on metal3 at the column's centre, and the resets are a mirrored pair of strips, so the SAE contact sits on the centre line.
  - x1 and x2 run down to the resets on metal2 at -0.5 and 0.5 um, far from both tracks. The two x1 ends of the latch join on metal1 across the latch, not on li beside the BL gates.
  - BL and BLB reach their gate contacts on metal2. The BLB contact sits 0.2 um off the centre, clear of the SAE strap and the tail row.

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

Every figure below is from `signoff run signoff/zam_slice4.toml -j 2`, which ended SIGNOFF PASS (20 s of wall time). They come from the extracted layout, with capacitance only.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation in any of the four cells |
| LVS | zam_precharge 3 devices, zam_wdrv 6, zam_sa 23, zam_slice4 128, all ports matching |
| Extracted wiring | zam_sa 27.1 fF, zam_slice4 153.7 fF |
| Area | zam_sa 84.5 um2, zam_slice4 502.6 um2 |
| Planted fault (BLB gates' contact left out) | caught by LVS of zam_sa |

| Row | Limit | tt | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C |
|---|---|---|---|---|
| Sense delay, SAE to the falling output, 50 mV on 18 fF bitlines | at most 0.3 ns | 0.130 ns | 0.176 ns | 0.107 ns |
| Restore after a write, PCHB falling to both bitlines within 10 mV of VDDP | at most 2.0 ns | 0.589 ns | 0.798 ns | 0.483 ns |

For comparison, `signoff sim signoff/zam_slice4.toml sa_delay --corner ss -j 2 --schematic` gave 0.126 ns and the restore bench 0.761 ns on the schematic.

The amplifier that reads BL high (outn falls) and the one that reads BLB high now decide within 2.5 ps of each other at ss (outn at 1.2326 ns, outp at 1.2351 ns in the run's `sa_delay` log); before the coupling was balanced, the first was 24 ps slower.

### Bitline coupling

You get the table below with:

```
signoff extract signoff/zam_slice4.toml
python3 scripts/coupling.py build/extracted/zam_slice4.spice --limit-ff 0.1 --limit-share 0.2
```

It lists, for each column, the extracted coupling of BL to a net and of BLB to that net's mirror, and exits 1 if a pair differs by more than 0.1 fF and by more than 20 %. The figures are column 1 of the extracted slice; the other columns differ by 0.01 fF at most, except SAE at the slice's edges. "Before" is the layout of the first sign-off, with SAE and x1 run down beside the BL and BLB tracks.

| BL to | BLB to | Before, BL | Before, BLB | Now, BL | Now, BLB |
|---|---|---|---|---|---|
| SAE | SAE | 0.164 fF | 0.840 fF | 0.119 fF | 0.186 fF |
| x1 | x2 | 0.564 fF | 0.096 fF | 0.284 fF | 0.200 fF |
| x2 | x1 | 0.066 fF | 0.094 fF | 0.069 fF | 0.088 fF |
| outn | outp | 0.225 fF | 0.163 fF | 0.314 fF | 0.233 fF |
| outp | outn | 0.035 fF | 0.003 fF | 0.040 fF | 0.012 fF |
| tail | tail | 0.089 fF | 0.219 fF | 0.092 fF | 0.177 fF |
| PCHB | PCHB | 0.236 fF | 0.236 fF | 0.236 fF | 0.235 fF |
| WDEN | WDEN | 0.119 fF | 0.122 fF | 0.119 fF | 0.122 fF |

What is left is in the structure of the amplifier: the BL gates join below the input pair, beside x1 and x2, and the BLB gates join above it, beside the tail and the SAE gates.

In the extraction each bitline carries 4.7 to 5.8 fF of the slice's wiring, and SAE 17.3 fF across the four columns. Inside the amplifier x1 carries 3.56 fF and x2 2.38 fF, because x1 spans both halves of the input row and of the latch.

## In the macro

The macro's configuration, `signoff/zamsense.toml`, simulates the extracted amplifier, precharge and write driver. The figures below are at ss, 1.62 V, with 100 mismatch samples for the offset. The bitcells and the rest of the macro stay schematics.

| Figure | Schematic | Extracted | Command |
|---|---|---|---|
| Offset sigma, -20 C | 9.46 mV | 13.84 mV | `signoff sim signoff/zamsense.toml sa_offset --corner ss -j 2` (add `--schematic`) |
| Offset mean, -20 C | 0.70 mV | 1.40 mV | the same runs, the mean of the samples' `offset_mv` |
| Aged systematic offset, -20 C and 85 C | | 6.71 mV, 8.18 mV | `signoff sim signoff/zamsense.toml sense_aging --corner ss -j 2` |
| Aged sense delay rise, -20 C and 85 C | | 0.72 %, 0.54 % | the same run |
| Aged reads against a 56.8 mV offset | | 2 of 2 correct at both temperatures, margin 2,709.5 ps and 2,412.3 ps | the same run |
| SAE after the wordline, and its width | | 139.7 ps and 1.844 ns at -20 C, 147.5 ps and 1.660 ns at 85 C | the same run |

The extraction raises the offset sigma by about half. The drawn fingers cause some of it: the kit's mismatch grows faster than the inverse square root of the area as a device narrows, and the layout splits each device into fingers of 0.5 to 2 um. The amplifier extracted without its wiring capacitance gave 11.80 mV on 100 samples of the same bench, so the fingers add about 2.3 mV and the wiring about 2.0 mV. The aged-read bench still applies six sigmas of the schematic's figure, 56.8 mV; six sigmas of the extracted figure are 83.0 mV.
