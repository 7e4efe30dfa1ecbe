# Slice layout

`zam_slice4.tcl` draws the four-column periphery slice of ZamSenseMacro in Magic: in each column a precharge and equalize cell, a write driver and a StrongARM sense amplifier, as in the schematics of `cells/` and `spice/zam_slice4.spice`. You get the leaf cells `zam_precharge`, `zam_wdrv` and `zam_sa` and the slice `zam_slice4` as `.mag` and `.gds` in `build/layout/`.

![Slice layout](../doc/slice_layout.png)

## The design

The column pitch is 6.0 um. Each cell is one column wide, with x = 0 at the column's centre, and the column stacks from the array side down: precharge (2.6 um), write driver (4.26 um), amplifier (14.07 um). The slice is 24.0 by 20.94 um. BL and BLB run through all three cells on metal2 at x = -2.65 and 2.65 um. The rails (VDDP, VSS) and the control lines (PCHB, WDEN, SAE) are metal1 across the whole pitch with their taps under them, so the columns abut; in each column a metal3 strap joins the amplifier's VDDP to the write driver's.

The array's strips sit on the slice (section Array below). A VSS shield of 0.14 um runs on every column boundary (x = -3.0 and 3.0) through all three cells, half in each neighbour; the write driver ties the shields to its VSS rail through vias that the bitlines step 0.08 um inward around, and the precharge's bitline vias sit inside the tracks, clear of the shields.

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
signoff run signoff/zam_drawn.toml -j 2
```

`make layout` stops with a message if Magic or the kit is missing.

## Results

Every figure below is from `signoff run signoff/zam_drawn.toml`, the configuration of every drawn cell, in the CI run of 2026-12-25 on a clean clone, which ended SIGNOFF PASS (81 s of wall time). They come from the extracted layout, with capacitance only.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation in any of the four cells |
| LVS | zam_precharge 3 devices, zam_wdrv 6, zam_sa 23, zam_slice4 128, all ports matching |
| Extracted wiring | zam_sa 29.3 fF, zam_slice4 167.1 fF |
| Area | zam_sa 86.5 um2, zam_slice4 509.3 um2 |
| Planted fault (BLB gates' contact left out) | caught by LVS of zam_sa |

| Row | Limit | tt | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C |
|---|---|---|---|---|
| Sense delay, SAE to the falling output, 50 mV on 18 fF bitlines | at most 0.3 ns | 0.130 ns | 0.176 ns | 0.107 ns |
| Restore after a write, PCHB falling to both bitlines within 10 mV of VDDP | at most 2.0 ns | 0.630 ns | 0.854 ns | 0.517 ns |

For comparison, `signoff sim signoff/zam_slice4.toml sa_delay --corner ss -j 2 --schematic` gave 0.126 ns and the restore bench 0.761 ns on the schematic, before the shields. The shields of the column boundaries put about 0.8 fF more on each bitline (0.798 ns of restore before them).

The amplifier that reads BL high (outn falls) and the one that reads BLB high now decide within 2.5 ps of each other at ss (outn at 1.2326 ns, outp at 1.2351 ns in the run's `sa_delay` log); before the coupling was balanced, the first was 24 ps slower.

### Bitline coupling

You get the table below with:

```
signoff extract signoff/zam_drawn.toml zam_slice4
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

In the extraction each bitline carries 6.2 to 6.6 fF of the slice's wiring (4.7 to 5.8 fF before the shields; the pairs above did not move), and SAE 17.3 fF across the four columns. Inside the amplifier x1 carries 3.56 fF and x2 2.38 fF, because x1 spans both halves of the input row and of the latch.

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

# Array

`zam_array.tcl` draws the array in Magic: the 6T bitcell `zam_bitcell` of `cells/zam_bitcell.sch`, the strip `zam_strip4` of four columns that sits directly on one `zam_slice4`, and the replica column `zam_replica_column`. You get them as `.mag` and `.gds` in `build/layout/`, with the variant cells they are built from (`zam_bitcell_dummy`, `zam_bitcell_replica`, `zam_bitcell_idle`, `zam_bitcell_replica_dummy`, `zam_wellbreak`).

![Array layout](../doc/array_layout.png)

The picture is the strip's lower left corner: the well-break row and rows 0 to 2 of columns 0 and 1.

## The design

The bitcell is a thin cell, 6.0 um wide (the slice's column pitch) and 1.35 um tall, with x = 0 at the column's centre. Gates run across the cell on poly and diffusions along the column, so the devices sit side by side: the BL pass gate and the left pull-down on one n-diffusion under the BL track, the two pull-ups in an n-well at the centre, the right pull-down and the BLB pass gate under the BLB track. The devices are the schematic's, one each: pull-downs 1/0.15 um, pass gates 0.42/0.2 um, pull-ups 0.42/0.15 um.

- **Rows mirrored in pairs.** The edge at y = 0 carries the bitline contacts, the substrate taps and a VSS strap; the edge at y = 1.35 the VSS and VDD contacts and the n-well tap. Each shape on an edge is centred on it and shared with the mirrored row.
- **Wordline.** WL is metal1, 0.23 um wide, across the cell. Each pass gate's poly runs from its own contact, 0.44 um beside the gate, out over the cell's edge, where it abuts the next column's. Poly across the whole cell, contacted once at the centre, gave the wordline 21% more capacitance (12.80 fF against 10.57 fF on WL15 of a strip), most of it to the substrate and to the next row's poly 0.28 um away.
- **Cross-coupling.** q reaches the right inverter's gate on li at the centre, from below; qb reaches the left inverter's gate over a metal1 bridge 0.35 um above the WL line, to a contact between the left devices. The devices are mirror images of each other; the bridge is not.
- **Supplies.** VDD is metal2 at x = 0, VSS metal2 at x = -1.8 and 1.8, joined by the VSS strap of each row pair. Metal3 and above are free.
- **Shields.** A VSS shield of 0.14 um on metal2 lies on each column edge, half in each neighbour. With 0.15 um to each bitline it can take no via, so the well-break row ties the shields: there each bitline steps 0.08 um inward around the shield's via.

What sets the height is the left gate's contact: its poly pad lies above the gate line, clear of the q li, and it must keep the poly spacing (0.21 um) to its mirror image in the next row.

The strip stacks, from y = 0 (the slice's top edge): the well-break row (1.6 um), rows 0 to 15, and the dummy row 16, 24.55 um in all. Even rows are flipped, so the dummy row has its bitline edge at the strip's top.

- **Well break.** Row 0's n-wells end 1.29 um above y = 0, over the kit's n-well spacing (1.27 um) from the slice's VDDP well, which reaches y = 0. The row carries a substrate tap under a VSS strap and a VDD strap on metal1, and the vias of the shields, the VSS lines and the VDD lines.
- **Dummy row.** Its cells are bitcells on RWL whose outer pass-gate terminals are diffusion, licon and li only, with no via to the bitlines above them (`dl` and `dr` in the schematic). RWL so carries a data wordline's length and pass-gate load, and the dummy row draws no current when RWL fires.
- **Names.** The bitcells are the schematic's instances (`xr{row}c{column}`, `xd{column}`), and q and qb are labels in the cell, so the extraction keeps `xr15c3_q` and so on.

The replica column is one pitch, x from 0 to 6 with its centre at x = 3 (the strip's column 0 in its own coordinates), on the strip's rows. Rows 0 to 9 are idle cells (pass gates at VSS, q tied to VDD on li), rows 10 to 15 the six replica cells (pass gates on RWL, qb tied to VDD on li), and the dummy row is the strip's, on RWL. RBL runs on the BL track and RBLB on the BLB track. The data wordlines cross on their metal1 at the strip's heights and touch no gate here. The column's cells have one poly line across, contacted at the centre: the replica cells' lines reach RWL over a metal2 line at x = 2.2, which the dummy cell joins to the RWL metal1 line, and the idle cells' lines reach the VSS pad beside them on metal1. Since the idle cells are alike, and so are the replica cells, the LVS match cannot name their nodes: labels in the column's top cell name `xr0_qb` to `xr9_qb` and `xr10_q` to `xr15_q`. Rows 10 and 11 share their bitline edge, where the replica cells' vias onto the RWL metal2 line sit, so the line starts there for six cells as it did for five; `set first` in the script names the first replica row.

In the core, the replica column sits at x from -6.6 to -0.6, 0.6 um left of strip 0; the core draws the wordline and rail pieces across that gap. The strip on a `zam_slice4` at y = -20.93, with the replica column at x = -6.6, gave no error in Magic's full rules, and so did two strips side by side on two slices; the first one's extraction kept the array's PMOS bodies on VDD and the slice's on VDDP.

## Sizes

| Cell | Width | Height | Area |
|---|---|---|---|
| zam_bitcell | 6.0 um | 1.35 um | 8.1 um2 (Magic's box 11.85 um2, with the shared shapes past the edges) |
| zam_strip4 | 24.0 um | 24.55 um | 589.2 um2 |
| zam_replica_column | 6.0 um | 24.55 um | 147.3 um2 |
| Array: four strips, the 0.6 um gap and the replica column | 102.6 um | 24.55 um | 2,518.8 um2, against the budget of 4,500 um2 |

## Lines

| Line | Layer | Width | Where |
|---|---|---|---|
| BL, BLB | metal2 | 0.26 um | x = -2.65 and 2.65 from the column's centre, the whole strip |
| Shields (VSS) | metal2 | 0.14 um | each column edge |
| VSS lines | metal2 | 0.26 um | x = -1.8 and 1.8 |
| VDD line | metal2 | 0.26 um | x = 0 |
| WL0..15, RWL | metal1, with a poly branch to each pass gate | 0.23 um (poly 0.2 um) | one per row |
| VSS strap | metal1 | 0.26 um | each row pair's bitline edge, x from -1.96 to 1.96 |
| Well-break straps | metal1 | VSS 0.48 um, VDD 0.3 um | y = 0.2 to 0.68 and 0.85 to 1.15 |
| RWL to the replica cells | metal2 | 0.26 um | x = 2.2 in the replica column, rows 10 to 16 |

## Ports

| Cell | Ports | Where |
|---|---|---|
| zam_bitcell | BL, BLB | metal2 tracks, the whole height |
| | WL | metal1 across the cell, y = 0.27 to 0.5 |
| | VDD | metal2 at x = 0 |
| | VSS | metal2 at x = -1.8 and 1.8; the shields are VSS pieces that the strip ties (`joined` in `signoff/zam_drawn.toml`) |
| zam_strip4 | BL0..3, BLB0..3 | metal2 at the bottom edge, on the slice's tracks (x = 3 + 6c -/+ 2.65) |
| | WL0..15, RWL | metal1 from x = 0 to 24, centred at y = 1.6 + 1.35 r + 0.965 for even rows r and + 0.385 for odd ones |
| | VDD, VSS | the well-break row's metal1 straps |
| zam_replica_column | RBL, RBLB | metal2 at the bottom edge, x = 0.35 and 5.65 |
| | WL0..15, RWL | metal1 from x = 0 to 6, at the strip's heights |
| | VDD, VSS | as in the strip |

`spice/zam_strip4.spice` is written by `scripts/make_array.py` (`make netlists`); `spice/zam_replica_column.spice` is written by hand, with the reason of each tie. Its WL ports reach no device, and LVS takes them as they are.

## Building it

```
make layout        # the slice, then the array; Magic's DRC count for each cell
make plot          # doc/array_layout.png
signoff run signoff/zam_drawn.toml -j 2
```

## Results

Every figure below is from the extracted layout, with capacitance only. The checks and rows are from `signoff run signoff/zam_drawn.toml` in the CI run of 2026-12-25, which ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation in any of the three cells |
| LVS | zam_bitcell 6 devices, zam_strip4 408, zam_replica_column 102, all ports matching |
| Extracted wiring | zam_bitcell 4.7 fF, zam_strip4 278.3 fF, zam_replica_column 66.7 fF |
| Planted fault (the dummy row's outer terminals on the bitlines) | caught by LVS of zam_strip4 |

The other figures are from `signoff sim signoff/zam_drawn.toml read_current bitline_cap replica_cap wordline_rise --corner tt,ss,ff -j 2`, and the schematic's read current from the same command for `read_current` with `--schematic`. `wordline_rise` has no row, so the sign-off leaves it out.

| Row | Limit | tt | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C |
|---|---|---|---|---|
| Read current, wordline and bitline at VDD, q at 0 | at least 88 uA | 136.6 uA | 95.0 uA | 179.9 uA |
| BL3 of the strip, every cell off | 8 to 14 fF | 9.91 fF | 10.14 fF | 9.67 fF |
| RBL of the replica column alone (stretch, a figure) | at most 14 fF | 9.76 fF | 9.99 fF | 9.52 fF |

The read current's bar is the schematic cell's figure at ss (88.6 uA), on which the split rows of `signoff/zamsense.toml` and the five replica cells were signed off: a drawn cell that read less would split a bitline slower than those rows show. The extracted cell reads 7% more than the schematic (126.9 uA at tt), because Magic gives its devices no nrd and nrs, which the schematic sets to 0.29/W squares. Its read bump on q is 121.8 mV at tt, against 133.7 mV on the schematic.

| Figure, extracted | tt | ss | ff |
|---|---|---|---|
| BLB3 of the strip | 9.77 fF | 10.01 fF | 9.54 fF |
| WL15 of one strip, pass gates included | 10.57 fF | 10.58 fF | 10.59 fF |
| RWL of one strip (the dummy row) | 9.75 fF | 9.79 fF | 9.71 fF |
| RWL in the replica column (six cells' gates and its metal2 line, with five replica cells) | 13.20 fF | 13.23 fF | 13.21 fF |
| WL15 in the replica column (wire only) | 1.35 fF | 1.35 fF | 1.35 fF |
| Rise of WL15 across the whole row, 10 to 90%, from the row driver of `cells/zam_wldrv.sch` | 209 ps | 306 ps | 166 ps |

A data wordline across the core (four strips and the replica column) so carries 43.6 fF, of which 30.4 fF is wire (the extraction's capacitor cards on WL15: 7.26 fF a strip), against the 8 fF of wire that `spice/zam_readpath.spice` estimates. Its largest parts in a strip are the substrate and VSS (3.4 fF), the neighbouring row's wordline (0.9 fF), VDD (0.3 fF) and the qb bridge (0.3 fF a cell). RWL across the core carries 52.2 fF (four dummy rows and the replica column), 20% more than a data wordline, since it also drives the replica cells' gates and their metal2 line (five replica cells in that run; the sixth adds one cell's pass gates).

### Neighbouring bitlines

```
signoff extract signoff/zam_drawn.toml zam_strip4
python3 scripts/coupling.py build/extracted/zam_strip4.spice --neighbours --limit-neighbour 0.05
```

lists each bitline's coupling to the bitlines of the neighbouring columns against the bitline's own wiring, and exits 1 if a share exceeds 5%. Across each shield, BLB of a column and BL of the next couple by 0.289 fF, 4.34% of the bitline's 6.67 fF of wiring and 2.9% of its whole 9.9 fF; every other pair couples by under 0.003 fF. The wiring alone is the script's denominator, which makes its share an upper bound. `tests/test_strip_extraction.py` holds the strip to it.

### Long lines' RC by hand

Extraction gives capacitance only, so each long line's resistance is estimated from the kit's sheet resistances (Magic's extraction table: metal1 and metal2 0.125 ohm/sq, poly 48.2 ohm/sq, li 12.8 ohm/sq, poly contact 152 ohm, mcon 9.3 ohm).

| Line | Length and width | R | C | Distributed RC, R C / 2 | Against |
|---|---|---|---|---|---|
| Data wordline, 17 columns | 102.6 um of metal1, 0.23 um wide (446 sq) | 56 ohm | 43.6 fF | 1.2 ps | its rise of 306 ps at ss: 0.4% |
| A pass gate's poly branch | 0.65 um of poly (3.3 sq), the poly contact, li and mcon | about 320 ohm | 0.41 fF | 0.13 ps | the same rise |
| Bitline in the strip | 24.55 um of metal2, 0.26 um wide (94 sq) | 11.8 ohm | 10.1 fF | 0.06 ps | the 5 ps in which 95 uA splits the strip's 10 fF alone by 50 mV (longer with the slice's part) |

The wordline's rise is set by its driver and its 44 fF, not by the line's resistance. The macro simulates the core's extraction, so it carries the drawn wordlines; the read path, which holds one strip, carries the other three strips' wiring on WL15 and RWL from their extraction (`spice/zam_readpath_loads.spice`, written by `scripts/readpath_loads.py`).

# Replica periphery

`zam_replica.tcl` draws `zam_replica`, the periphery under the replica column, into `build/layout/zam_replica.mag` and `.gds`. It places the slice's drawn cells, so run it after `zam_slice4.tcl`; `make layout` does both.

## The design

The cell is 15.35 by 20.93 um, in the core's frame: data slice 0 starts at x = 0 and the cell spans x = -15.35 to 0, y = 0 to 20.93.

- **Dummy slice column**, x = -6.6 to -0.6 (centre -3.6): `zam_sa`, `zam_wdrv` and `zam_precharge` stacked as in a data column, with the same metal3 strap from the amplifier's VDDP to the write driver's. RBL and RBLB run on the column's BL and BLB tracks. So RBL sees a data bitline's periphery, and the replica precharge is this column's precharge.
  - The column's PCHB line is the replica's PCHB. Its SAE line is tied to the VSS rail above it (tail off), and its WDEN line and D to the write driver's VSS rail on a metal2 strap at x = -3.95 (driver off). Its Q and QB are left open.
  - The 0.6 um gap keeps its metal1 lines, tied to VSS or to PCHB, off the slices' PCHB, WDEN and SAE lines.
- **Left of the column** (x = -15.35 to -6.6) are the detector, the SAE buffer, the DONE inverter and the replica wordline driver, in strips of vertical gates. Five metal2 buses (RWL, SAE, sen, RWLB, HOLD, from x = -13.05 to -15.05) run on the left. The supply straps are on the right, at x = -7.3, with their taps under them. The n-well covers y = 9.2 to 20.93 and merges with the column's precharge and write-driver wells, all on VDDP.
  - The first stages stand in three columns, each an NMOS strip under a PMOS strip on shared gate lines, with the gate contacts between the halves at y = 9.1: the DONE inverter (MDONEN 1 um, MDONEP 2 um, gate sen), the SAE buffer's first stage (MB1N two 1.5 um fingers, MB1P 1 um, gate det) and the detector (MDN and MDH 0.42 um, MDP 2.5 um, gate RBL).
  - The detector's NMOS strip is VSS | HOLD | det | RBL | VSS, and its PMOS sits on the RBL gate alone, so HOLD has a pull-down of its own and no device in series with the pull-up. det runs on li from the NMOS to the PMOS. HOLD's gate leaves the strip downward, passes under the VSS contact's li to a contact beside the buffer, and reaches the HOLD line of the RWL pull-down on metal2.
  - The SAE buffer's second stage is eight 3 um PMOS fingers (MB2P, 24 um) at the top and three 2 um NMOS fingers (MB2N, 6 um) at the bottom, the latter in one strip with the HOLD clamp MSAEH.
  - The wordline driver's series PMOS (MWPH, MWP) share one strip of four 3 um fingers.
- **SAE** leaves on metal4 at y = 13.27, over the dummy column and the gap, and drops through a via onto the metal3 SAE strap at the centre of data column 0 (x = 3). The gap between the dummy column's shield and slice 0's is too narrow for a via stack.
- **RBL** reaches the detector's gate contact, right of its contacts at y = 9.08, on metal1 under the dummy column's left shield; the via onto RBL's track keeps its metal2 inside the track.
- **DONE** leaves the DONE inverter on metal1 at y = 10.6 for the left edge, where the control meets it.

## Ports

| Port | Layer | Where |
|---|---|---|
| RBL, RBLB | metal2 | top edge, on the column's tracks at x = -6.25 and -0.95; the replica column continues them |
| RWL | metal2 | top edge at x = -13.05; the core draws the riser to the replica column's dummy row |
| SAE | metal4 | y = 13.07 to 13.47, from the SAE bus to x = 3.2, on slice 0's column-0 SAE strap |
| DONE | metal1 | left edge, y = 10.6 |
| PCHB | metal1 | line along the top, y = 20.46 to 20.74, from the left edge |
| HOLD, RWLB | metal1 | left edge, y = 3.75 and 6.37 |
| VDDP | metal3 | y = 19.6 to 20.0, from the left edge to x = -7.1 |
| VSS | metal1 | rail along the bottom edge, y = 0 to 0.48, joining the column's |

## Results

The figures below are from `signoff run signoff/zam_drawn.toml -j 1` on the six-cell replica column with the redrawn periphery (sizing pass 8 of the design notes), which ended SIGNOFF PASS, and from `signoff sim signoff/zam_drawn.toml detector_trip --corner tt,ss,ff`. The SAE and DONE delays and RBL's level come from the drawn cells' sign-off in the CI run of 2026-12-26 at cdd30bd, whose bench puts the row decoder's stops and the control's gates on SAE and DONE. They come from the extracted layouts, with capacitance only. The CI run of 2026-12-25, on the NOR detector and five replica cells, is in brackets.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation in zam_replica or the seven cells it is judged with |
| LVS | zam_replica 46 devices (14 of the periphery, 32 of the dummy column), all ports matching |
| Area | 389.9 um2 (337.4 um2; the cell's box reaches x = 3.2, over slice 0, with SAE's metal4 and via) |
| Planted fault (the dummy slice column left out of the schematic and the layout) | caught by `replica_bitline_wiring` |

| Row or figure | Limit | tt | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C |
|---|---|---|---|---|
| SAE delay, RWL at vdd/2 to SAE at vdd/2 | at most 1.0 ns | 0.268 ns (0.378) | 0.413 ns (0.574) | 0.199 ns (0.288) |
| DONE delay, RWL at vdd/2 to DONE at vdd/2 | | 0.261 ns | 0.404 ns | 0.192 ns |
| RBL where det crosses vdd/2 in that bench | | 0.258 V | 0.121 V | 0.410 V |
| Detector's DC trip on RBL | | 0.943 V, 0.52 VDD | 0.804 V, 0.50 VDD | 1.112 V, 0.56 VDD |
| Replica bitline's extracted capacitance over a data bitline's | 0.95 to 1.05 | 1.042 (1.040) | 1.042 | 1.042 |
| Replica bitline's extracted capacitance | 8 to 14 fF | 13.82 fF (13.78) | 13.82 fF | 13.82 fF |
| Whole load (devices and wiring), VDD to VDD/2, replica over data (stretch) | 0.95 to 1.05 | 1.164 (1.137) | 1.141 (1.124) | 1.190 (1.151), missed |

The SAE delay bench (`benches/replica/sae_delay.sp`) puts the extracted replica column on RBL and the four extracted slices' amplifiers on SAE, whose wiring with the bench's 8 fF makes the extracted core's 77 fF. On RWL it puts a stand-in for the strips' dummy row: 16 cells' pass gates and 35.5 fF, four times the RWL wiring of `zam_strip4`'s extraction. On SAE it also puts the gates of the row decoder's four group-enable stops and of the control's SAE inverter, and on DONE the gates of the control's `ready` and the macro's 4 fF of DONE wire. The 1.0 ns limit is the architecture's share of the wordline to SAE in the read access budget. DONE rises 7 to 9 ps before SAE, since it drives one gate where SAE drives 16 columns and the decoder's stops.

The detector trips near VDD/2 in DC (`benches/replica/detector_trip.sp`), but RBL falls at about 6 V/ns, so det crosses VDD/2 when RBL is well below its trip: at ss and -20 C the pull-up's gate at VDD/2 leaves it barely on (design notes, "The detector's output lags RBL at ss").

The capacitance rows compare the replica bitline (`zam_replica_column` RBL and `zam_replica` RBL) with a data bitline (`zam_strip4` BL3 and `zam_slice4` BL3). `python3 -m zamsense.bitline_cap` sums the extraction's capacitors on each piece:

| Piece | Replica bitline | Data bitline |
|---|---|---|
| Array | 6.54 fF (replica column) | 6.68 fF (strip column 3) |
| Periphery | 7.28 fF (dummy slice column and the detector's tap on metal1) | 6.58 fF (slice column 3) |
| Line | 13.82 fF | 13.26 fF |

The figures are from the `bitline_wiring` command of that run. The replica's periphery carries 0.70 fF more than slice column 3 for the metal1 that takes RBL under the dummy column's shield to the detector's gate contact.

`benches/replica/bitline_cap.sp` drives both lines from VDD to VDD/2 and takes the charge, devices included: at ss 25.40 fF against 22.25 fF (ratio 1.141). The replica bitline's 3.15 fF more are mostly the detector's input gates (MDP, 2.5 um, and MDN, 0.42 um) and the metal1 tap (0.70 fF). The stretch row stays open: a smaller pull-up would load RBL less but trip later (design notes, "The detector's output lags RBL at ss").

# Core

`zam_core.tcl` abuts the drawn blocks into `zam_core`, in `build/layout/zam_core.mag` and `.gds`: four slices along the bottom, four strips on them, the replica column left of strip 0 and the replica periphery under it. It runs after the three scripts above; `make layout` runs all four and `make plot` draws `doc/core_layout.png`.

![Core layout](../doc/core_layout.png)

## The design

The frame is the slices': data slice 0 starts at x = 0, column c is centred at 3 + 6c, the slices span y = 0 to 20.93 um and the strips y = 20.93 to 45.48 um. The replica column and its dummy slice column span x = -6.6 to -0.6; the 0.6 um gap keeps the dummy column's control lines (tied to VSS, or the replica's precharge) off the slices'. The core is 111.35 by 45.48 um (5,112 um2 in the sign-off's figure, 4,997 um2 before the replica periphery grew by 2.5 um for the SAE driver); the array with the replica column and the well-break row is 102.6 by 24.55 um, 2,519 um2 against the architecture's budget of 4,500 um2.

The core draws only what crosses the gap: the 16 wordlines and the replica wordline on metal1, the array's VSS and VDD straps in the well-break row, the slices' rails, an n-well that joins the two VDDP wells facing each other, and the replica wordline's riser on metal2 at x = -13.05 from the periphery's bus up to the dummy row. The array's VSS meets the slices' on metal through the shields, which run from the well-break row down into the slices' write drivers.

## Ports

| Port | Layer | Where |
|---|---|---|
| WL0..WL15 | metal1 | left edge of the replica column (x = -6.6), at the rows' wordlines |
| RWLB, HOLD, RPCHB | metal1 | left edge of the replica periphery (x = -15.35) |
| DONE | metal1 | left edge of the replica periphery, y = 10.6: the detector's end of the wordline, for the control |
| PCHB, WDEN, SAE | metal1 | slice 0's lines at x = 0 |
| D0..D15, QB0..QB15 | metal2, metal1 | each column's write driver input and amplifier output |
| VDD | metal1 | the well-break row's VDD strap at x = 0 |
| VDDP, VSS | metal1 | slice 0's rails at x = 0 |

The schematic is `spice/zam_core.spice`. The macro simulates the core's flat extraction, which names each bitcell's storage nodes `xstrip{k}_xr{row}c{column}_q` and `_qb` (strip k holds columns 4k to 4k + 3), the replica's nets `rwl`, `rbl` and `xreplica_det`, and the bitlines `bl0` to `blb15`.
