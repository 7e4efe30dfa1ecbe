# Bench sequences

A sequence file (`NAME.seq`) describes what the macro's inputs do, one clock cycle a line. `scripts/make_stimulus.py` turns it into `benches/stimulus/NAME.spice`, the input sources that a bench deck includes, and `benches/stimulus/NAME.reads`, the expected result of every read. Run it from the project root after you change a sequence, and commit the generated files with it:

```
python3 scripts/make_stimulus.py                 # every sequence
python3 scripts/make_stimulus.py benches/sequences/access.seq
```

## Format

Text after `#` is a comment, and blank lines are ignored. An optional header comes before the first cycle:

| Line | Default | Meaning |
|---|---|---|
| `period 20n` | 20 ns | Clock period, 50% duty |
| `hold 2n` | 2 ns | Delay from a rising CLK edge to the change of CE, WE, A and D |
| `edge 100p` | 100 ps | Rise and fall time of every input |
| `pd_delay 300p` | 300 ps | Delay from a rising CLK edge to the change of PD, which a flop on CLK launches |
| `read_pace 50p` | none | With `read_window`, a breakpoint every `read_pace` for `read_window` after each read's CLK edge, for benches that time their reads |
| `read_window 2.8n` | none | See `read_pace`; the window must be shorter than a period |
| `supply_ramp 100n` | none | VDD ramps from 0 V at time zero to `{vdd}` over this time, through 10 ohm. Without it the deck holds VDD at its level |

Times take the suffixes f, p, n, u and m and must be whole picoseconds. Each cycle line is one of:

| Line | Cycle |
|---|---|
| `write ADDR HEX` | CE and WE high, word ADDR (0 to 15) gets the four hexadecimal digits HEX (bit c drives D*c*) |
| `read ADDR` | CE high and WE low, word ADDR is read onto Q |
| `idle` | CE low |
| `sleep` | CE low, PD high from this cycle's edge on |
| `wake` | CE low, PD falls at this cycle's edge |

`preload ADDR HEX` lines, before the first cycle, set array words by `.ic` on the bitcell nodes instead of by writes. The macro's core is simulated from its flat extraction, so column *c* of row *r* is `xdut.xcore.xstrip{c/4}_xr{r}c{c%4}_q` and `_qb` (strip *k* holds columns 4*k* to 4*k*+3).

## Timing

The clock starts low and its first rising edge is at one period, so cycle *n* (from 0) has its edge at (*n* + 1) periods. CE, WE, A and D hold their values for cycle 0 from time zero and change one hold time after the edge of the cycle before. D keeps its last value through every cycle that is not a write, and A and WE keep theirs through every cycle without an access. PD changes `pd_delay` after the edge of its `sleep` or `wake` cycle. A sequence whose first cycle is `sleep` starts in power-down, with PD high from time zero. One spare idle period follows the last cycle, so the simulation stops at (cycles + 2) periods. Every input is a PWL source at 0 or `{vdd}` feeding its port net (`clk`, `ce`, `we`, `a0` to `a3`, `d0` to `d15`, `pd`) through 500 ohm.

## Power-up

With `supply_ramp`, the stimulus also holds the supply, `vsupply` feeding the net `vdd` through 10 ohm, so the deck has no VDD source of its own. The inputs come from always-on logic on the same rail, so a high input follows the ramp: a PWL point at time *t* before the ramp's end has the level `{vdd*t/ramp}`, and a point is added at the ramp's end where a high level spans it. The clock runs from its first edge, with its swing growing with VDD. Every cycle whose edge comes before two periods after the ramp's end must be `idle`, so PD and CE are low through the ramp and the wait. The array powers up from no preset state, so `preload` is refused.

## Step pacing

Each stimulus also holds `vpace`, a source at 0 V into 1 Mohm whose PWL corners put a breakpoint every 250 ps for 16 ns after time zero (unless the sequence starts asleep) and after each change of PD. With `read_pace` and `read_window` it also puts a breakpoint every `read_pace` for `read_window` after each read's CLK edge, so that the bench's timed figures do not follow ngspice's step control (design notes, "The access bench's sense timing followed the time step"). It keeps ngspice's steps under 0.1 ns while VDDP ramps, where longer steps flipped bitcells (design notes, "A long time step flipped bitcells in the wake bench"), and lets the decks take a largest step of 2 ns elsewhere.

## Rules

The generator stops with an error for any of these:

- a read of a word that no write or preload has set,
- a read, write or idle cycle while PD is high, or a `wake` while PD is low,
- an access at the first edge after `wake`, because the macro takes its first access at the second edge after PD falls,
- with `supply_ramp`, a cycle other than `idle` before two periods after the ramp's end, a `preload`, or an input edge that spans the ramp's end,
- an unknown keyword, a wrong argument count, an address outside 0 to 15 or data that are not four hexadecimal digits.

## Expected reads

`NAME.reads` has one line for each read: its number (from 1), the time of its CLK edge in ns, the word address, the expected word in hexadecimal and the strobe time in ns (edge plus three quarters of a period). The checkers in `zamsense` sample Q at the strobe time.

## Files the checkers read

The post scripts of the macro benches read what the deck's `.control` block writes into its run folder (`$SIGNOFF_DIR`). Each wrdata file is written after `set wr_vecnames`, so that its first line names the vectors, and the checkers find each vector by that name.

| File | Written by | Contents | Read by |
|---|---|---|---|
| `q.txt` | `wrdata` | `v(q0)` to `v(q15)`, then `v(clk)` (access) or `v(pd)` (wake) | `zamsense.bits`, `zamsense.access`, `zamsense.wake` |
| `wordlines.txt` | `wrdata` | `v(xdut.wl0)` to `v(xdut.wl15)` and `v(xdut.xcore.rwl)`, 17 vectors | `zamsense.wake`, `zamsense.bits --idle` |
| `control.txt` | `wrdata` | `v(clk)`, `v(ce)`, `v(xdut.sae)`, `v(xdut.wden)`, `v(xdut.hold)` and `v(vdd)` | `zamsense.bits --idle` |
| `figures.txt` | `print ... > figures.txt` | `NAME_raw = value` lines | `zamsense.bits --gate NAME` |
| `measures.txt` | `meas ... > measures.txt` | the deck's own measures, kept out of the log | nobody |

Measures and raw figures go to files instead of the log because signoff judges every `name = number` line of the log. A bit is 1 when Q is above `SIGNOFF_VDD / 2` at the strobe. `zamsense.access` times the reads whose word is the inverse of the read before, from CLK rising through vdd/2 to each Q bit's last crossing of vdd/2 before the strobe. `zamsense.wake` times from PD falling through vdd/2 to the last Q crossing of the first read after it, and withholds the figure if any wordline passes 0.3 V before that read's edge.

`zamsense.bits --idle` takes the first access at the first rising CLK edge through vdd/2 that finds CE above vdd/2. It prints `idle_peak_mv`, the highest that any wordline, the replica wordline, SAE or WDEN reaches before that edge, and withholds its main figure if that passes 0.3 V, the limit that `zamsense.wake` puts on the wordlines. It also prints `hold_lead_ns`, the time from HOLD's last fall through half of the instantaneous VDD to the first access, once VDD has passed a quarter of its level. Where HOLD never rises above that, or is still above it at the first access, it says so and prints no `hold_lead_ns`.
