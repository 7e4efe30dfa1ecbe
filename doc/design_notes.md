# Design notes

Each entry is a design failure met while building the macro, with its cause and the fix. Figures come from schematic simulations at the corner named.

## The macro's operating point hangs or leaves the array metastable
A plain `.tran` of the whole macro spent minutes in gmin stepping at ss, sf and fs at -20 C. Where it converged (ff, 85 C), every bitcell sat at its metastable point with q = qb = 0.83 V, and the 256 cells drew 15 mA from VDD. The array and the control's latches are bistable, so the operating point has no unique answer.
Fix: the macro benches start with `uic`, from the power-up of VDDP with the array preloaded by `.ic`. HOLD resets the control during that ramp, as it does on a wake, so each bench also exercises the power-up.

## Header leakage dominated the power-down current
At ff, 1.98 V and 85 C the 60 um header at L = 0.15 um leaked 2.6 uA of the macro's 3.6 uA in power-down. The kit's pfet_01v8 leaks 44 nA/um at L = 0.15 um there and 0.3 pA/um at L = 0.25 um.
Fix: the header is 96 um at L = 0.25 um, which gives the drive of 60 um at 0.15 um.

## The whole-macro transient was too slow for CI
With per-cell wire segments (a 1 ohm and 0.3 fF pair at every cell) and the default sparse solver, 60 ns of the macro took 73 s at tt. The segments set femtosecond time constants, and the segment resistance (under 70 ohm a row) is far below any driver's.
Fix: wire loads are lumped on each wordline and bitline, and benches use the KLU solver, which brought 60 ns to 37 s.

## The sense amplifier's offset followed its last output
The first amplifier fed its NAND latch straight from outn and outp. The NAND that held its output low loaded one side more than the other, so the offset was +29.7 mV after a read of 0 and -29.7 mV after a read of 1 (ss, 1.62 V). The minimum-size latch pair (1/0.15 um) referred its mismatch to the input almost 1:1, and the offset sigma was 26 mV over 30 samples. The flag workload ages one side of the amplifier only, which moved the systematic offset to 54 mV.
Fix: matched inverters buffer outn and outp into a NOR latch, the latch pair is 2/0.3 um and the input pair 4/0.3 um. Over 10 samples at ss the offset sigma fell to 8.8 mV, and the aged systematic offset to 28 mV.

## The offset search stalled on a balanced amplifier
Once the latch no longer favoured one side, the bisection's first step (0 V, exactly the offset of an amplifier without mismatch) left the latch undecided, and the search stopped with an error.
Fix: an input that leaves the latch undecided for the whole 3.5 ns window is taken as the offset. The window also grew from 1.5 ns to 3.5 ns, since the larger latch pair resolves small inputs more slowly.

## A long time step flipped bitcells in the wake bench
With a largest step of 0.5 ns, the wake bench at tt and ss (-20 C) read back words that had changed during the wake, while the cells' wordlines stayed under 5 mV; at 0.1 ns every cell kept its data. That was before HOLD cut the wordline drivers off. On the extracted slice with HOLD-gated drivers (the wake deck at tt and -20 C, with every cell's q saved), 0.5 ns kept every cell at tt and -20 C, and the flips came back with a largest step of 20 ns: in one accepted step of 0.625 ns, from 43.64 to 44.27 ns, while VDDP rose from 1.03 to 1.48 V and HOLD was still high, 36 cells of rows 0 to 2 took their other state (q from 0 to 1.56 V, then 1.95 V, above VDD, at the next point), with their wordlines at 3 mV. The wake bench gave no wake time, 36 bits read back wrong. At ss and -20 C the same 20 ns step kept every cell.
Cause: ngspice's trapezoidal rule over a step of several cell time constants, taken while VDDP and the bitlines move. The latch has two solutions at the new point, and the solver settled on the other one; the overshoot above VDD at the next point is the trapezoidal rule's ringing. Gear integration (`method=gear`) at the same 20 ns largest step kept every cell, and so did the trapezoidal rule with a breakpoint every 250 ps across the ramp, both at tt and -20 C. Gear took 2,044 points and 211 s of CPU against 1,806 points and 222 s for the paced trapezoidal run (the wake deck at tt and -20 C on the extracted slice, with every cell's q saved, run by ngspice alone).
Fix: the macro decks take a largest step of 2 ns (`.tran 0.1n STOP 0 2n uic`), and each generated stimulus carries a source `vpace` whose PWL corners put a breakpoint every 250 ps for 16 ns after time zero and after each change of PD. ngspice restarts its step at a tenth of the gap after each breakpoint, so the steps stay under 0.1 ns across every VDDP ramp, twice as long as the slowest ramp seen (HOLD falls 7.1 ns after PD at ss and -20 C). Outside the ramps the truncation error sets the step, near 0.07 ns around each clock edge. A cell that flips still fails the bench: it reads back wrong, so the proof counts fewer than 768 bits and the wake bench gives no figure. On the extracted slice the proof still read 768 bits at tt and ss, in 661 s and 718 s of CPU against 1,294 s and 1,274 s, and the wake time moved from 41.10 to 41.13 ns at tt and from 41.75 to 41.92 ns at ss, both at -20 C.

## The access bench's sense timing followed the time step
At tt and -20 C on the extracted slice, the replica bitline falls, the detector trips and SAE rises within about 0.3 ns of the wordline, and ngspice's truncation error let it take that in steps of 75 to 150 ps. With a largest step of 0.1 ns the bench gave a split at SAE of 621 mV and an access time of 1.485 ns; with 0.15 to 2 ns it gave 408 mV and 1.508 ns, and the split moved from read to read by 450 mV. A run with a breakpoint every 10 ps for 1.5 ns after each read's CLK edge, which holds the steps under 4 ps, gave 506 mV, 0.137 ns from wordline to SAE and 1.374 ns, and 25 ps gave 502 mV and 1.376 ns (ngspice alone on the bench's deck).
Fix: the access deck carries a source `vsense` with a breakpoint every 50 ps for 2.8 ns after each read's CLK edge. It gave 519 mV, 0.140 ns and 1.380 ns at tt and -20 C, within 3% of the 10 ps run. Figures of the access bench from before this change were up to a quarter off in the split and 8% in the access time.

## The replica wordline rose while HOLD was high
In the wake bench, with the control preset to a write in flight, the replica wordline reached 0.43 V at tt (both temperatures) before the first access. The preset held RWLB low while VDDP ramped, and the 3 um driver PMOS fought the 1 um pull-down on HOLD. The row drivers had the same sizing and reached 0.18 V.
Fix: each wordline driver, the replica one included, has a PMOS gated by HOLD in series with its pull-up, so HOLD cuts the driver off instead of fighting it. The series pair is 6 um each, which drives as the former 3 um device.

## The replica path fired SAE a detector delay after the wordline
On the read path at ss, 1.62 V and -20 C the replica bitline crossed its detector's trip 30 ps after the replica wordline rose, and SAE followed 370 ps later, with 1.26 V of bitline split. The replica bitline carried 5 fF beside its cells, lighter than a data bitline, and the wordline stayed on 1.6 ns after SAE because it ended only through the access flop's reset.
Fix: the replica bitline carries a data bitline's load (the equalize device, the write driver's pull-down, the amplifier's input device and the same 6 fF wire), the replica wordline is driven from WLEN, so that it leads the data wordline by the predecoder's two stages, and SAE ends WLEN.

## Ending the precharge with SAE would have locked the replica path
SAE falls only once the replica bitline is precharged again. With the replica precharge on PCHB, and PCHB held until SAE falls, neither could ever release the other.
Fix: the replica precharge has its own enable, RPCHB, which follows the access flop, while PCHB is held off until SAE falls.

## A replica wordline one stage earlier cut the data wordline off
Driving the replica wordline from the first WLEN buffer through a NAND3B saved two gate delays but fired SAE 65 ps before the data wordline at ss with four replica cells. Since SAE ends WLEN, the data wordline hardly rose, and the split at SAE was 13 mV with two cells and none with three or more.
Fix: the replica wordline stays on WLEN, and the number of replica cells sets the timing.

## More replica cells hardly moved SAE
With the replica wordline on WLEN, 4, 8, 12 and 16 replica cells moved SAE by under 40 ps at fs and -20 C, because the detector and its SAE buffer took about 250 ps after the replica bitline crossed. The SAE stage alone took 132 ps into its 130 fF.
Fix: the SAE buffer is 12/6 um in two fingers and its driver 3/1.5 um, which took 40 mV off the split at eight cells.

## The split's sigma grows with its mean
Over 20 samples the split at SAE had a sigma of about 20% of its mean (25 mV at 150 mV, 50 mV at 250 mV), so the mean minus 3 sigma is only about 0.4 times the mean. Four replica cells gave 101.5 mV at ss and -20 C, 18 mV short of the aged requirement (63.7 mV) plus the stated guard (55 mV).
Fix: three replica cells, which give 186.2 mV at ss and -20 C.

## Sizing passes of the sense timing
Each pass took the aged systematic offset from `sense_aging` at ss, 1.62 V and -20 C, with the offset sigma of the sa_offset row (ss, 100 samples). Passes 0 to 2 ran on the schematic, passes 3 and 4 on the extracted slice, pass 5 on the drawn core's cells, and passes 6 to 8 on the redrawn replica periphery and column, extracted. The split comes from `make sweep-sense-margin` (20 samples at every corner and both temperature ends) in passes 3 to 5, and from `signoff sim signoff/zamsense.toml sense_margin --corner ss --at temp=-20 --samples 20` and the same at fs and 85 C in passes 6 to 8, whose bar is the aged requirement and its guard of 104 mV, 197.3 mV.

| Pass | Sense timing | Aged offset | Requirement | Split at SAE, mean minus 3 sigma (ss, -20 C) |
|---|---|---|---|---|
| 0 | First landing: SAE 0.39 ns after the wordline, 1.3 ns wide | 27.95 mV | 84.7 mV | 899.9 mV |
| 1 | SAE ends WLEN, four replica cells on WLEN, enlarged SAE buffer | 6.96 mV | 63.7 mV | 101.5 mV |
| 2 | Three replica cells, final SAE buffer, SAE 1.84 ns wide | 6.96 mV | 63.7 mV | 186.2 mV |
| 3 | Extracted slice and amplifier (offset sigma 13.84 mV), replica bitline with the slice's wiring, WLEN from the access flop | 6.71 mV | 89.8 mV | 250.8 mV (smallest: 230.6 mV at fs and 85 C) |
| 4 | Five replica cells | 6.96 mV (8.42 mV at 85 C) | 91.5 mV (from the 85 C offset) | 159.6 mV (smallest: 156.4 mV at fs and 85 C) |
| 5 | The drawn core, strip and replica (replica column, dummy slice column, dummy rows) in place of every estimated load | 8.18 mV (9.89 mV at 85 C) | 93.3 mV (sigma 13.91 mV) | 727.4 mV (smallest: 489.2 mV at fs and 85 C) |
| 6 | Detector as an inverter on RBL (2.5 um PMOS against 0.42 um NMOS, HOLD on a 0.42 um pull-down of its own), SAE buffer 1/3 um then 30/6 um, DONE from the buffer's first stage ends WLEN; five replica cells | not run (pass 5's) | 93.3 mV | 290.5 mV (fs and 85 C: 232.4 mV) |
| 7 | Six replica cells | not run | 93.3 mV | not run (fs and 85 C: 195.3 mV, under 197.3 mV) |
| 8 | Six replica cells, SAE driver 24 um | 9.89 mV (11.35 mV at 85 C) | 94.8 mV (from the 85 C offset) | 281.4 mV (fs and 85 C: 218.0 mV) |

The requirement did not move from pass 1 to pass 2, because the aged offset follows SAE's width, which the access flop's reset sets, and not the number of replica cells.

The requirement moved by 1.5 mV from pass 5 to pass 8 (`signoff sim signoff/zamsense.toml sense_aging --corner ss --at temp=-20,85`, extracted amplifier), to 9.89 mV of aged offset at -20 C and 11.35 mV at 85 C. SAE is 2.39 ns wide at -20 C there: it falls once sen is restored through the first stage's 1 um PMOS, kept small to leave det lightly loaded, and the amplifier's stress duty follows SAE's width. With it the bar of the split is 198.8 mV, which pass 8's 218.0 mV at fs and 85 C still meets.

## The extracted slice made the access slower than the first landing
With the extracted slice in the macro, the access at ss, 1.62 V and -20 C took 2.220 ns (`signoff sim signoff/zamsense.toml access --corner ss`), above the first landing's 2.217 ns. SAE to Q grew from 0.649 ns on the schematic to 0.780 ns, most of it in the amplifier's latch driving the output stage through the slice's wiring. The buffer between the access flop and the WLEN gate held WLEN four stages after the flop, two more than the predecoder needs to settle.
Fix: the WLEN gate takes the access flop's output directly. WLEN rose 122 ps earlier on the read path, and the access time fell to 2.143 ns at ss and -20 C with the replica bitline's extracted load added. While the address changed between rows 14 and 15, the lower of the two wordlines stayed under 15 mV at ss and ff at both temperature ends.

## WDEN and SAE rose during a power-up from VDD at 0 V
In the power-up bench (`make sweep-power-up`), WDEN reached 317 mV at ss and -20 C and 312 mV at sf and -20 C before the first access, over the bench's 0.3 V bound. The header holds VDDP off until VDD nears 1 V, then VDDP rises within about 8 ns while every gate of the control sits unresolved near half of VDDP, and the flops' reset pull-ups do not conduct yet. HOLD, on VDD, clamped the wordlines but not WDEN or SAE.
Fix: HOLD drives a 1 um NMOS pull-down on WDEN in the control and a 2 um one on SAE in the replica path, as it does on the wordlines.

## The extracted slice left 85 mV of split unused
With the extracted amplifier, the replica bitline's extracted load and three replica cells, the smallest split of the sweep was 230.6 mV (fs, 85 C), against the aged requirement of 89.8 mV. The split's sigma fell to 21 to 34 mV as the split fell, so the guard, two standard errors of the statistics, fell to 38 mV with it.
Fix: five replica cells, which give 156.4 mV at fs and 85 C, the smallest of the sweep, with ss and sf at -20 C within 5 mV of it (four gave 191.5 mV at fs and 85 C).

The requirement moved by 1.7 mV from pass 3 to pass 4, because at 85 C the aged offset (8.42 mV) exceeds the one at -20 C, so the requirement now takes the larger. The smallest split leaves 27 mV above the requirement and the guard of 38 mV.

## The extracted amplifier's offset sigma rose by half
On the extraction the amplifier's offset sigma at ss was 13.84 mV against 9.46 mV on the schematic (`signoff sim signoff/zamsense.toml sa_offset --corner ss`, with and without `--schematic`, 100 samples). The same bench on the extraction with its wiring capacitors removed gave 11.80 mV, so the narrow fingers of the common-centroid quads (the kit's mismatch grows faster than the Pelgrom law at narrow widths) and the inner wiring each add about 2 mV.
Fix: none yet. The aged requirement takes the extracted sigma (91.5 mV), and five replica cells still leave the split 27 mV above it and its guard. Wider fingers or less wiring on the inner nets would take the sigma back down.

## The first drawn amplifier kicked its bitlines unequally
The first extraction of the slice put 0.84 fF between BLB and SAE against 0.16 fF for BL, because SAE ran on metal2 0.36 um from the BLB track, and 0.56 fF between BL and x1 against 0.10 fF between BLB and x2, from the x1 drop beside the BL track. While the bitlines float, SAE's edge and the inner nets' swing then kick one bitline more than the other, a systematic offset. At ss the two read directions' sense delays differed by 24 ps.
Fix: SAE runs down to the resets on metal3 at the column's centre, the resets are a mirrored pair, x1 and x2 run down on mirrored metal2 tracks at -0.5 and 0.5 um, and the two x1 ends of the latch join on metal1 across the latch. Each bitline's coupling now equals the other's to the mirror net within 0.1 fF (`scripts/coupling.py` on `signoff extract signoff/zam_slice4.toml`), and the read directions differ by 2.5 ps.

## Moving the drops broke metal2 and poly spacing
A first move of the x1 drop to x = -1.7 um left a 0.01 um metal2 notch beside its via pads (6 DRC errors in zam_sa, 24 in the slice), and moving the BLB gate contact to x = 0.4 um broke poly spacing to the tail's SAE gate ends.
Fix: the drops moved to the mirrored tracks above, and the BLB gate contact sits at x = 0.2 um. The planted layout fault's patch, written against the old contact line, was written again against the new one and is still caught by LVS.

## The first model summed the slower halves of two different reads
The first parameter set of the model took the slower sense delay of the two data values (reading a 0, QB rising, 0.359 ns at tt) and the slower output driver edge (Q rising, 0.083 ns plus 6.2 ps/fF), which belong to different reads, since QB rising drives Q low. The model's access at tt was 1.324 ns against 1.279 ns on the transistor read path, 3.5% high, all of it from that mix (`signoff sim signoff/zamsense.toml model --corner tt`).
Fix: the model bench times the output driver in each direction and takes the read whose sense delay and output edge together are slower, a read of 0 at every corner. The model then gave 1.2635 ns at tt, 1.2% under the read path.

## The amplifier's delay hardly follows the split at SAE
With the split at SAE between 140 and 920 mV, the column block's sense delay moved by 2 ps at most between the two SAE times, so the fit's `sense_tau_ns` lies within a few ps of 0 and can come out negative (-1.0 ps at ss). The amplifier's latch regenerates from a split many times its offset, and its delay is set by the latch and the output buffer.
Fix: none needed. The model keeps the equation, which matters below about 100 mV, and the bench still fits it from two splits at each corner.

## A pass gate at the pull-down's size left the read margin intact
A first choice of the circuit fault for the model gave one pass gate of the bitcell the pull-down's size (1 um by 0.15 um). The read SNM still came to 198 mV at sf and 85 C (40 samples), against the limit of 40 mV, so no row caught it, and the cell's read current rose as a figure of the model.
Fix: the planted fault is the replica cells' pass gates at that size instead. The replica bitline then falls faster, SAE comes earlier, and the split at SAE fell to 76.1 mV, mean minus three sigma at fs and 85 C (20 samples), under the aged requirement of 91.5 mV; at ss the model's wordline-to-SAE delay fell from 0.137 to 0.108 ns (`signoff sim signoff/zamsense.toml model --corner ss` on a patched copy, with the control block bench of that day).

## Eight sign-off runs at once ran out of memory
A CI run of the macro's sign-off lost an aged-cycles run of `sense_aging` (ss, -20 C) to the kernel's out-of-memory killer, and with it three rows and both sense-margin goals. Each ngspice run holds the kit's models: 1.2 GB for a block, 2.4 GB for the macro, and 3.9 to 4.3 GB for the aged cycles, whose deck holds five read paths and saved every node. Eight such runs, with a setup-and-hold sweep beside them, overran the machine's 24 GB.
Fix: `.ci/run` signs off seven runs at once, and the aging cycles save only the vectors that the duty-factor measurement reads (the same figures at ss and -20 C). The next CI run peaked at 20.1 GB in use.

## A contact on the pull-down's diffusion step failed licon.5a
The first bitcell put the contact of q astride the step where the 0.42 um pass-gate diffusion meets the 1.0 um pull-down diffusion, and Magic's full rules refused its enclosure (licon.5a).
Fix: the contact moved 0.05 um inward, onto the wide part.

## The array's shields can take no via
A via needs 0.26 um of metal2, and a 0.14 um shield with 0.15 um to each bitline has no room for one, so neither the bitcell nor the strip's rows can tie their shields to VSS.
Fix: the well-break row ties every shield; the bitlines step 0.08 um inward around each via there. Its lower stepped piece first came out 0.1 um tall and failed met2.1; it is 0.14 um. The well-break straps first ended at the strip's edge, so the edge vias lacked metal1 (via.5a); the straps now reach 0.16 um past it.

## Poly across the whole bitcell loaded the wordline
With the wordline's poly run edge to edge under the metal1 wordline, the poly took 21% of the wordline's capacitance, and the strip's WL15 came to 13.07 fF.
Fix: each pass gate has its own poly branch and contact, the substrate taps moved to ±1.45 um to make room, and the qb bridge rose off the wordline. WL15 of one strip is 10.57 fF (AC bench on the extraction, `benches/array/wordline_rise.sp` and `bitline_cap.sp`).

## Identical replica cells left their nodes unnamed
The replica column's eleven idle cells are alike, and so are its five replica cells, so the LVS match could not give their storage nodes the schematic's names.
Fix: labels in the column's top cell name the node each holds against its tie, `xr0_qb` to `xr10_qb` and `xr11_q` to `xr15_q`.

## The detector loads only the replica bitline
On the extraction the replica bitline carries 12.21 fF of wiring against a data bitline's 12.47 fF (within 2.1%), but its whole load, devices included, is 23.43 fF against 21.46 fF at ss (`benches/replica/bitline_cap.sp`): the detector's input gates, MDP2 (2 um) and MDN1 (0.42 um), sit on the replica bitline alone; their switching adds only 0.17 fF.
Fix: none yet. The wiring row holds the 5% of the architecture's budget; the whole-load comparison stands as a stretch row (1.09 to 1.15). Halving MDP1 and MDP2, or retuning the number of replica cells against the drawn load, would close it; either moves the sense timing.

## A metal4 via stack shorted the replica's buses
The first stack from the SAE bus to metal4 broke metal2 spacing at the 0.45 um pitch of the replica periphery's buses.
Fix: the buses sit at a 0.5 um pitch.

## The first replica pass-gate fault shorted RBLB to VDD
Widening the replica cells' pass-gate diffusion for the planted fault ran it past the end of the poly at the cell's edge, so the diffusion joined RBLB to the tied node; the second try widened row 10's idle pass gate through the shared bitline edge.
Fix: the patch runs the poly past the wider diffusion and widens the diffusion only from the shared edge inward.

## The slice's bitlines coupled across the column boundaries
With the array drawn and shielded, the strongest coupling between columns was the slice's: 1.73 fF between BLB14 and BL15 in the core's extraction, from 20.9 um of parallel metal2 0.44 um apart, against the 5% of a bitline's capacitance that review R16 allows.
Fix: the slice's cells draw the VSS shields of the column boundaries too, and the write driver ties them to its VSS rail through vias that the bitlines step around (the precharge's bitline vias moved inside the tracks to keep their spacing). BLB0 to BL1 fell under 0.3 fF in the slice's extraction, and each bitline's coupling to its mirror nets stayed as before.

## The slice's shields cut the replica periphery's SAE drop and RBL tap
The dummy slice column draws the slice's cells, so it carries their shields. The shield on its right edge left no room in the 0.6 um gap for the via stack that brought SAE down to slice 0's SAE line, and the metal2 from RBL's track to the detector crossed the shield on its left edge, which shorted RBL to VSS.
Fix: SAE runs on metal4 over the gap and drops onto the metal3 SAE strap at the centre of data column 0, and RBL reaches the detector on metal1 under the shield, its via's metal2 inside the track.

## The array's VSS reached the periphery only through the substrate
The core's LVS matched, but signoff found a pull-down whose VSS reached the rest of its net only through the substrate: the strip's shields started 0.28 um above the strip's bottom edge, so nothing joined the array's VSS to the slices' on metal.
Fix: the shields of the well-break row run down to its bottom edge, where the slice's shields continue them to the write driver's VSS rail.

## The drawn loads made SAE late
With every estimated load replaced by the drawn one, SAE comes 0.46 ns after the wordline at ss and -20 C, against 0.185 ns on the estimates, and the split at SAE on the read path grew from 159.6 to 727.4 mV (mean minus 3 sigma; 489.2 mV at fs and 85 C, the sweep's smallest), against an aged requirement of 93.3 mV. The access time at ss rose from 2.029 to 2.372 ns (`signoff sim signoff/zamsense.toml access --corner ss --at temp=-20`). The replica now tracks: its wordline rises 0.15 ns before the data wordline and its bitline is halfway down as the data wordline crosses half VDD. What is left is the replica periphery's own delay, 0.57 ns from RWL to SAE at ss (`sae_delay`), of which the detector and the two buffer stages take about 0.4 ns: the SAE buffer drives the extracted SAE line across 16 columns (77 fF of wire) and 16 amplifiers' tails and resets. More replica cells would take off some 50 ps only.
Fix: none yet; every row is met. A detector that trips higher on RBL and a larger SAE buffer would bring SAE back to where the split covers the requirement and its guard, with the access time and read current that this costs today; it belongs with the access-time redesign of review R22. Until then the planted fault of the replica cells' pass gates, which fires SAE about 65 ps early at ss, leaves the split at 360.9 mV at fs and 85 C and is no longer caught (it stands in the pending list).

## The write trip read low on fast ramps
On the write bench a bitline ramped in 2 ns read the trip at 0.264 V, in 5 ns 0.327 V and in 20 ns 0.376 V, against 0.405 to 0.410 V from a DC sweep of the same cell (fs, -20 C, no mismatch): the cell slows as it leaves its state near the flip point, so it lags a fast ramp. A DC sweep of the whole read path took 161 s, most points needing gmin stepping, and followed the cell's unstable middle branch.
Fix: a transient ramp of 12.5 mV/ns with the wordline held at VDD, which reads 5 to 10 mV low, on the safe side.

## The time step moved the write pulse
Steps of at most 0.2 ns gave the wordline pulse 2% long at fs and 8% short at ff (1.42 against 1.538 ns).
Fix: a breakpoint every 50 ps through the write; against steps of at most 20 ps the flip time agrees within 0.9% and the pulse within 0.6%.

## The sign-off takes 235 to 246 CPU minutes
With the core extracted the first CI run's sign-off took 235 CPU minutes and 2,338 s on 8 cores (the second 246 and 2,379 s), against an aim of 150 CPU minutes and 30 minutes for the whole CI. In the second run the runs that the locked rows fix on the macro take 129 CPU minutes alone (the proof at five corners 70.9, the access bench at ten cases 41.3, the wake bench 9.7, `pd_current` and `read_current` 6.8), the write bench 35.8 (60 runs of the read path with the drawn strip, about 36 s each), the aged cycles 30.8 and the split Monte Carlo 18.3. Three changes came first (README, Run time): the wake bench reads two rows after its wake (32.3 to 9.7 CPU minutes), `pd_current` preloads its data (321 to 252 s at ff), and the aged cycles run one read path a run (3.9 to 1.2 GB, the same CPU).
Fix: not yet. What would bring it back: a sense timing re-timed to the drawn loads, which takes the wordline down sooner and ends each read's fast steps earlier; a slow trip ramp that starts nearer the trip (it takes 75 ns of each write run's 96 ns, from 0.9 V at 12.5 mV/ns); the write rows at the corners that bind only (the trip at fs and 85 C, the write time at ff and 85 C), as the recorded sweep shows; and breakpoints that follow only the inputs that move, not every PWL corner of the 24 quiet inputs.

## The decode waited on the access flop
At ss, 1.62 V and -20 C the clock reached the wordline 1.139 ns after CLK, and the access took 2.372 ns (`signoff sim signoff/zamsense.toml access --corner ss --at temp=-20`, extracted core with the schematic control, decoder and drivers); at ff, 1.98 V and 85 C 0.562 ns and 1.124 ns. The access flop's clock-to-Q, the WLEN gate, the low predecoder's NAND3 and inverter, the row gate and the driver stood in series, and the address flops' clock-to-Q raced WLEN into the predecoder.
Fix: latches that are transparent while CLK is low take CE, WE, A and D, so the predecoders settle before the edge. The access enable is a NAND of CLK and `ready` (CE latched, the access not finished, DONE low), which settles while CLK is low, and WLEN's driver feeds only the row gates, now NAND3s of WLEN and the two predecoded lines with WLEN next to the output. A state `finished`, set by DONE or the write delay and cleared while CLK is low, keeps the access off for the rest of the cycle. The first cut gave 0.474 ns at ss and -20 C with the same command; the control as it stands gives 0.475 ns and an access of 1.729 ns there, and 0.258 ns and 0.817 ns at ff and 85 C.

## The replica wordline lost its lead
With RWLB gated by WLEN, as the row gates are, the replica wordline rose only 4.7 ps before WL15 at ss and -20 C (`wl15_to_rwl_ns` of the same command), against 146 ps with the old decoder: the predecoder's two stages that had given the replica its lead were gone, and the replica wordline carries 52.2 fF against a data wordline's 43.6 fF on a driver of the same size. A light copy of WLEN for RWLB alone brought the lead to 77.7 ps, but SAE then came 463 ps after the wordline on the read path at ss and -20 C, over the 400 ps that the duty-factor test (`tests/test_duty.py`) allows the sense timing that the aging analysis rests on.
Fix: RWLB is a NAND of CLK, `ready` and the write complement, two gates ahead of the row gates, with 2 um in series, and the replica precharge's own gate turns it off before the replica wordline passes the cells' threshold. The replica wordline leads WL15 by 152 ps at ss and -20 C and by 90 ps at ff and 85 C (146 ps and 78 ps before the latches), and SAE follows the wordline by 0.463 ns and 0.213 ns, as before.

## WDEN would have followed the wordline
Through the kit's inverter and AND from the access enable, WDEN would have risen three gates after it, as late as the wordline, so a write would have begun only after its wordline rose.
Fix: WDEN is a NOR of the access enable's complement and the write complement, one gate after the access enable. On the write bench at fs and -20 C with nominal devices (`signoff sim signoff/zamsense.toml write_margin --corner fs --at temp=-20 --samples 0`, extracted strip and slice) the cell flips 0.309 ns after its wordline rises, against 0.289 ns before, in a wordline pulse of 2.463 ns against 2.476 ns, and the trip voltage stays at 0.388 V; at ff and 85 C the flip takes 0.176 ns against 0.171 ns in a pulse of 1.505 ns against 1.500 ns.

## The setup and hold bench named cells that the drawn strip replaced
PD's hold search set and read `xcore.xfar` and `xcore.xcol*`, the read path's single cells from before the strip was drawn, so on the drawn read path it would have stopped on missing vectors; its record comes from the design before the array was drawn. The input searches timed the flops' clock-to-Q, which the latches no longer have: a latch's output moves while CLK is low, before the edge.
Fix: PD's search sets every cell of the drawn strip and reads row 15 of its last column. Each input is judged where its value is used after the edge: CE at WLEN, WE at WDEN and RWLB, A at the wordlines of rows 0 and 15 (the new row's must rise in time, the old row's stay under 0.1 V), and D at DQ through the write enable's pulse.

## The replica detector tripped near 0 V, so SAE and the wordline's end left the replica
With the core drawn, at ss, 1.62 V and -20 C the replica bitline fell from VDD to about 0 V within 0.3 ns of the replica wordline, but the detector, a NOR of RBL and HOLD with two 2 um PMOS in series against a 0.42 um NMOS, crossed VDD/2 only with RBL at 21.5 mV. Its buffer (3/1.5 um, then 12/6 um) brought SAE 0.459 ns after the wordline with a split of 1,133.4 mV, and the wordline stayed on 1.008 ns after SAE (`signoff sim signoff/zamsense.toml access --corner ss --at temp=-20`, extracted core). The periphery took 0.574 ns from RWL to SAE at ss (`sae_delay` of `signoff/zam_drawn.toml`, extracted), and the replica pass-gate fault no longer moved the split under its row.
Cause: the series pull-up conducted only once RBL was far below the trip, against the 4.5 um of gate of the buffer's first stage, and the SAE line carries 77 fF of wire and 16 amplifiers' tails and resets, about 190 fF, against a 12 um driver.
Fix: the detector is an inverter on RBL, a 2.5 um PMOS against a 0.42 um NMOS, with HOLD on a 0.42 um pull-down of its own; the buffer is skewed for SAE's rise, 1 um PMOS and 3 um NMOS, then 24 um PMOS and 6 um NMOS; and DONE, an inverter on the buffer's first stage, takes SAE's place at the WLEN gate. RWL to SAE is 0.401 ns at ss (`sae_delay`, extracted) and DONE 0.379 ns. In the access bench at ss and -20 C SAE comes 0.288 ns after the wordline, with a split of 576.1 mV and an access of 2.171 ns (extracted core). Six replica cells bring the split at fs and 85 C to 218.0 mV, mean minus 3 sigma of 20 samples, against the aged requirement and its guard of 197.3 mV, and the replica pass-gate fault drops it to 120.8 mV (`signoff sim signoff/zamsense.toml sense_margin --corner fs --at temp=85 --samples 20`, the fault on a patched copy; extracted strip, slice and replica). HOLD's pull-down can be the minimum NMOS: while VDDP ramps, the replica precharge brings RBL up with VDDP, so the pull-up never fights it; in a power-up from VDD at 0 V at fs and 85 C SAE stays under 22 mV before the first access, and the bench reads its 64 bits (`signoff sim signoff/zamsense.toml power_up --corner fs --at temp=85`, extracted core).

## The detector's output lags RBL at ss
The new detector's DC trip is 0.804 V at ss and -20 C, 0.50 VDD (`signoff sim signoff/zam_drawn.toml detector_trip --corner ss`, extracted), yet in the access bench det crosses VDD/2 with RBL at 0.109 V at ss and -20 C, 0.324 V at fs and 85 C and 0.367 V at ff and 85 C (`rbl_trip_v`, extracted core). At ss and -20 C a 1/0.15 um pfet_01v8 passes 0.5 uA with its gate at VDD/2 and its drain at VDD/2, and 26 uA with its gate at 0.4 V (a DC sweep of the kit's device in ngspice with the ss section), while RBL falls at about 6 V/ns: det rises only once RBL is low.
Fix: none taken. A wider pull-up would load RBL further (the stretch row of its whole load already misses, 1.19 at ff), and the SAE timing and its spread follow RBL's fall, which six replica cells set; the split rows hold at ss and fs.

## Six replica cells on the 30 um SAE driver missed the guard by 2 mV
Pass 6, with five replica cells and a 30 um SAE driver, left 232.4 mV at fs and 85 C (mean minus 3 sigma of 20 samples) over the bar of 197.3 mV. A sixth replica cell, pass 7, brought SAE earlier and the split to 195.3 mV, under the bar (`signoff sim signoff/zamsense.toml sense_margin --corner fs --at temp=85 --samples 20`, extracted).
Fix: six replica cells and a 24 um driver, which moves SAE a little later: 218.0 mV at fs and 85 C and 281.4 mV at ss and -20 C (pass 8).

## The RBL gate contact's poly left notches
The first redrawn detector joined its RBL gate contact to the gate line with a poly bar 0.16 um tall, against a contact pad 0.33 um tall, which left notches of 0.02 um between the pad and the gate line: 8 poly.2 errors in Magic's full rules (`make layout`).
Fix: the bar is as tall as the pad.

## The wordline still outlives SAE by 0.93 ns
With DONE in SAE's place at the WLEN gate, the wordline falls 0.927 ns after SAE at ss and -20 C (1.008 ns before), 0.725 ns at fs and 85 C and 0.467 ns at ff and 85 C (`signoff sim signoff/zamsense.toml access`, extracted core), against the architecture's 0.25 ns. On the read path at ss and -20 C with nominal devices, DONE rises 31 ps before SAE, WLEN falls 317 ps after DONE and WL15 703 ps after WLEN (ngspice on the deck that `signoff sim signoff/zamsense.toml sense_margin --corner ss --at temp=-20` wrote, with mismatch off and DONE, WLEN and WL15 measured; extracted strip, slice and replica).
Cause: DONE reaches WLEN through the and2b_4, whose A_N input passes a 0.42 um inverter and a 1 um high-threshold pull-up before its output stage, and WLEN reaches the wordline through the predecoder, the row gate and the driver's 1.5 um pull-down into 44 fF. Neither is in the replica path, and DONE cannot come much before SAE: both follow the detector.
Fix: not in the replica. The wordline's end within 0.25 ns of SAE needs a fall from DONE to the wordline of about 0.28 ns at ss, in the WLEN gate, the decoder and the wordline drivers.

## The array's capacitance benches set nodes that the extraction lacks
Once the node test read every deck under `benches/`, it found `.nodeset` cards of the array's bitline and replica capacitance benches on `xdut.xr0c0.q` and the like, which the strip's extraction names `xr0c0_q`, and on the dummy rows' cells, whose nodes the extraction leaves unnamed. ngspice drops a `.nodeset` on a missing node without a word, so those cells started from wherever the operating point put them.
Fix: the cards name the extraction's nodes, and the dummy cells get none: their pass gates are off and their outer terminals open, so their state moves no bitline.

## Zero-volt sources on the supplies slowed the read-charge bench
A copy of the top with a zero-volt source on each block's VDDP did not finish the read_current bench's 320 ns in 30 minutes at tt (`signoff sim benches/charge/zamsense.toml read_charge --corner tt`), against 155 s for the bench itself; 40 ns took over 300 s against 66 s without the sources.
Fix: a 0.1 ohm sense resistor on each block's supply, whose voltage over its resistance is the block's current; 40 ns took 55 s. It drops about 2 mV at the core's largest current.

## The split at SAE followed the largest step
On the read path at fs and 85 C (one sample), steps of at most 50 ps everywhere gave a split of 698.5 mV and steps of at most 25 ps 687.6 mV, 1.6% apart.
Fix: a breakpoint every 50 ps for 2.8 ns after the read's edge, every 250 ps while VDDP ramps, and steps of up to 2 ns elsewhere: 693.8 mV, within 0.4% of the same pacing at 25 ps (691.4 mV) and 16% less CPU time.

## The write bench spent most of its run on the trip ramp
The trip ramp took 75 ns of each write run's 96 ns, from 0.9 V down at 12.5 mV/ns.
Fix: the ramp runs at 25 mV/ns, and the write follows 30 ns earlier. At fs and -20 C with nominal devices the trip reads 0.383 V against 0.387 V (3.7 mV lower, on the safe side of the DC trip), the flip time 0.2883 ns against 0.2885 ns and the pulse 2.4739 ns against 2.4755 ns, both within 0.1%; the run's analysis took 51 s against 67 s (`signoff sim signoff/zamsense.toml write_margin --corner fs --at temp=-20 --samples 0`).

## Tolerances and pacing that did not pay
On the access deck at tt and -20 C (the design before the re-timing, one run each, the machine shared), a breakpoint every 100 ps instead of every 50 ps cut the CPU time by 19% but moved the access time by 0.9%, the wordline to SAE by 1.1% and SAE to Q by 1.1% against 50 ps; 50 ps itself stays within 0.5% of 25 ps on every timed figure and 1.0% on the split. Gear integration took 10% more time points at the same CPU time, and device bypass changed nothing. On the proof at tt, twice the default relative tolerance cut the time points from 7,681 to 6,162 and the CPU time by 18%, with all 768 bits read back.
Fix: the proof, which times nothing, takes twice the default relative tolerance; the access bench keeps 50 ps.

## The wordline outlived SAE
With the latched control and the re-timed replica merged, DONE ended the access through the control's `ready` and access enable, and the wordline fell 0.470 ns after SAE at ss and -20 C (`signoff sim signoff/zamsense.toml access --corner ss --at temp=-20`, extracted core): five gates from DONE, whose driver is 2 um.
Fix, in five attempts on the same bench: DONE pulling WLEN down directly through 8 um gave 0.401 ns and through 16 um 0.436 ns, since DONE's small driver then rose slower; SAE, DONE's sibling on the detector's buffer with a 24 um driver, pulling WLEN down through 16 um gave 0.2665 ns, with the access at 1.194 ns and the split at SAE 536.5 mV; the same with a 6 um wordline pull-down and a 5 um row-gate pull-up gave 0.228 ns, but the heavier row gates raised the wordline 0.07 ns later against the replica wordline and the split fell to 317.5 mV. SAE pulling WLEN down through 16 um was kept, at 0.2665 ns. Once the decoder gated WLEN per group of four rows (below, "Continuous reads that move the address drew more than 200 uA"), SAE's 8 um stop on each group enable pulls down a line of four row gates with no fight from the other twelve, and the wordline ends 0.2428 ns after SAE at ss and -20 C and at most 0.2343 ns at the other corners (`signoff sim signoff/zamsense.toml access`, every corner, extracted core).

## The wake's settling left its band at ff
In the CI run of the merged design the wake bench put VDDP and the farthest column's bitlines back within 2% of VDD only 30.01 ns (ff, -20 C) and 30.10 ns (ff, 85 C) after PD falls, against 13.2 ns; the other corners settle within 8.90 ns, and the first access reads back everywhere. 30 ns after PD falls is CLK's fall after the first edge, where the latched control turns transparent, so the settling figure now takes in a dip from the control's own activity at ff.
Fix: none yet (pending list). What is to be sorted out is whether that dip is settling or the cycle's own load, and, if the latter, a settling figure that ends at the edge's own activity.

## The model bench lost its wordline edge
In the same run the model bench stopped at tt, ff, sf and fs: its control block bench found WL15's edge at 30.47 ns not passing 10% and 90% of VDD, after SAE began to pull WLEN down directly, and no parameters or agreement figure came out there (ss gave 0.596%).
Fix: the bench times each edge from 10% to 90% of its own swing, from its level 2 ns before to the extreme it reaches before it turns back, so a wordline that SAE ends below VDD has an edge. With the row decoder's group enables the bench had stopped at ss too, since the control block's wordline no longer reached 90% of VDD in its 1.72 V run; with the edge over its own swing it gives 0.07 to 1.28% at the five corners (`signoff sim signoff/zamsense.toml model --corner tt,ss,ff,sf,fs`).

## Continuous reads that move the address drew more than 200 uA
The `read_current` bench read words 0 and 1 in turn, so only A0 moved, and the control's kit cells came from the kit's netlists, which carry no junction areas or wiring. Reading words 0 and 15 in turn (5555 and AAAA, every address and Q bit moving each cycle) with the kit cells from their extracted layouts, the macro drew 206.11 uA at tt against 200 uA (`signoff sim signoff/zamsense.toml read_current --corner tt`, extracted core), 196.66 uA on the old sequence.
Cause: a copy of that run with a 0.1 ohm sense resistor on each group of devices (a scratch deck, not kept) gave 17.5 uA to WLEN, which rose across all sixteen row gates at every read; 7.0 uA to the header's VDDP sense, a PMOS against a 0.42/8 um NMOS that conducts whenever VDDP is up; 5.5 uA to the write delay's four delay cells, which every read toggled; and part of the output drivers' 19.0 uA to their keepers, which fought each driver until Q turned them over.
Fix: the decoder gates WLEN with the high predecode, four group enables that are each a NOR of ACTB and a predecoded complement, ended by SAE, so only the group of the row read moves; the write delay starts from an AND of the access and the write latch; the header's sense pair is 0.42/0.15 um against 0.42/16 um, half the current at the same ratio (HOLD releases at 0.712 VDD at most, 217.1 mV over a PMOS's conduction); and each side of the output driver's keeper is cut while the driver opposing it is on. On the same bench: 197.52 uA with the write delay and the header, 195.78 uA with the keeper, and 189.63 uA with the group enables.

## The split row had passed on its samples' luck
With the group enables first sized to keep the wordline's timing (6 um in series, a 6 um stop), the split at fs and 85 C on the read path came to 162.9 mV mean minus 3 sigma of the row's 20 samples, against 197.3 mV, with a sigma of 58.4 mV where the design before had 36.1 mV. The new netlist draws other mismatch samples. Over 60 samples the design before gives a sigma of 52.5 mV and 186.8 mV mean minus 3 sigma, and that sizing 55.7 mV and 157.8 mV (`signoff sim signoff/zamsense.toml sense_margin --corner fs --at temp=85 --samples 60`, extracted strip, slice and replica): a mean split of about 340 mV was too small for the sigma, and the row's 20 samples had drawn a low one.
Fix: 10 um in series in each group enable raise the wordline earlier against the replica wordline, and an 8 um stop keeps its end within 0.25 ns of SAE. The mean split at fs and 85 C is 414.6 mV, the row's 20 samples give 217.8 mV (sigma 65.6 mV), and 60 samples 208.2 mV (sigma 63.6 mV). The larger split costs 4.8 uA at tt (189.63 against 184.87 uA).

## The header's sense fault stopped HOLD at sf
With the sense NMOS at 16 um, the planted fault that moves its length's decimal point (1.6 um) keeps HOLD high up to VDD at sf and -20 C, where the `hold_trip` sweep, which ended at VDD, found no release and gave no figure.
Fix: the sweep runs to 1.5 VDD, so a release above VDD still gives a level (1.014 VDD there), which fails its row; the design's figures are unchanged.

## The SAE delay bench lost the decoder's stops
When the single WLEN became four group enables, SAE took over their stops (four of 8 um, where the control had one of 16 um) and DONE moved to the control's `ready` gate, but the replica periphery's `sae_delay` bench still put only the slices and 8 fF of wire on SAE and 6 fF on DONE. Its RWL-to-SAE figure, 0.401 ns at ss, was short by the stops' gate load.
Fix: the bench puts the stops' and the control's SAE inverter's gates on SAE as devices, and the `ready` gate and the macro's 4 fF wire on DONE. RWL to SAE is 0.413 ns at ss and DONE 0.404 ns (`signoff run signoff/zam_drawn.toml` in the CI run at cdd30bd, extracted replica). The macro benches always carried these loads.
