# Wake-up sequencer

`zam_wake_seq` sits between your always-on logic and ZamSenseMacro. It launches PD from a rising-edge flop, moves PD only at an edge where CE to the macro is low, and holds the macro busy after PD falls, so that the first access is taken at the second rising edge after PD falls. That edge comes 40 ns minus PD's clock-to-Q after PD fell at 50 MHz, which leaves the first read's data inside the specification's wake-up limit of 60 ns.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | The macro's clock, 50 MHz |
| reset_n | input | Asynchronous reset, active low. Release it from a reset synchroniser on clk |
| user_ce | input | Access request. Keep it, with user_we, user_a and user_d, while busy is high |
| user_we | input | Write when high, read when low |
| user_a[3:0] | input | Word address |
| user_d[15:0] | input | Write data |
| user_pd | input | High asks for power-down, low for wake-up |
| ce | output | To the macro's CE: user_ce while busy is low, else low |
| we, a[3:0], d[15:0] | output | To the macro's WE, A and D, passed through from the user side |
| pd | output | To the macro's PD, from a rising-edge flop |
| busy | output | High while PD is high and at the wake-up edges after PD falls, and in reset |

The macro's Q goes straight to your logic.

## Operation

**Requests.** You keep a request on user_ce, user_we, user_a and user_d while busy is high, as with a ready signal, and the sequencer passes it to the macro at the first rising edge with busy low. With busy low at an edge, the request is taken at that edge. CE to the macro is user_ce gated by busy, so a request made during sleep or wake-up is never lost and never reaches the macro early.

**Sleep.** PD rises at the first edge at which user_pd is high and CE to the macro is low. A request that is still being passed goes first.

```
edge                E0        E1        E2        E3
CLK       /----\____/----\____/----\____/----\____/----\____/
user_pd   __/------------------------------------------------
user_ce   __/---------\______________________________________
ce        __/---------\______________________________________
pd        _____________________/-----------------------------
busy      _____________________/-----------------------------
```

**Wake-up.** PD falls at the first edge at which user_pd is low. CE to the macro is always low at that edge, because busy is high while PD is high, so a held request does not delay the wake. Busy stays high at the edges before edge WAKE_CYCLES after PD falls and drops just after edge WAKE_CYCLES minus one, so the first access is taken at edge WAKE_CYCLES exactly. With WAKE_CYCLES = 2, edge E1 below is the only edge held busy after PD falls at E0, and E2 takes the request.

```
edge                E0        E1        E2        E3
CLK       /----\____/----\____/----\____/----\____/----\____/
user_pd   --\________________________________________________
pd        -----------\_______________________________________
busy      ---------------------\_____________________________
user_ce   __/-----------------------------\__________________
ce        _____________________/----------\__________________
```

**Reset.** Reset leaves PD low and busy high, and the count as at PD falling. The macro is powered and idle, and the first access is taken at edge WAKE_CYCLES after reset is released, as after a wake. Every output is defined in reset whatever the clock does.

## WAKE_CYCLES

`WAKE_CYCLES` is the sequencer's one parameter, with its default of 2 in `zam_wake_seq.sv`. It is the macro's wake-up contract: the first access after PD falls is taken at the second rising edge. Change it only with the macro's settling. The sequencer bench holds the design to the macro's second edge, not to the parameter, so a sequencer built with 1 or 3 fails it.

## Bench and reset test

`zam_wake_seq_tb.sv` runs the sequencer with the macro's behavioural model `model/zam_sram16x16.sv` in Icarus. It writes the checkerboard, reads, sleeps with a read still being passed, requests a read while asleep and holds it through the wake, requests a read at the first wake-up edge, writes and reads the inverse, and wakes once more with nothing requested until late. It fails on each of these:

- an access at the macro while busy is high, or busy low while PD is high,
- a request with busy low that does not reach the macro, or an access that differs from the oldest request or that nobody requested,
- a request that never reaches the macro,
- after PD falls, an access before the second edge, or a request waiting at the second edge and not taken there,
- Q of a read waiting at the second edge not equal to its word 60 ns after PD fell,
- a word that does not read back what was written, across the sleeps,
- PD changing other than just after a rising edge, or after an edge at which CE to the macro was high,
- X or Z on Q at any read's strobe, three quarters of a period after its edge.

The macro sees the sequencer's outputs 0.3 ns after they change, as a flop's clock-to-Q, and your inputs change 2 ns after an edge, as in the macro's bench stimuli. The bench prints `failures = N`.

`zam_wake_seq_reset_tb.sv` resets the sequencer with every input low and then high, before the clock starts and while it runs, releases the reset, and drives the inputs through six more cycles. It counts each of the 24 output bits that is X or Z at any sample and prints `unknown_outputs = N`.

Run both in Icarus with:

```
python3 -m zamsense.sequencer
```

It works in `$SIGNOFF_DIR` or, by hand, in `build/logic/sequencer_bench`, and takes the model's parameters from `--params` (default `model/zam_sram16x16_ss.params`, the file that the `model` bench wrote at ss, 1.62 V and -20 C on the extracted slice, committed with the command that made it). It exits non-zero if Icarus is missing, a source does not compile, the model refuses its parameter file or a figure line is missing.

| Figure | Result | Run |
|---|---|---|
| Bench failures | 0 | `python3 -m zamsense.sequencer` on 2026-12-25, behavioural model with the ss parameters of the drawn core |
| First read's data after PD falls | 42.263 ns (at most 60 ns) | the same run, behavioural model with the ss parameters |
| Unknown outputs after reset | 0 | the same run, RTL |

## Flow

`flow/config.mk` and `flow/constraint.sdc` take the sequencer through the kit's stock OpenROAD flow on sky130hd: Yosys with read_slang and `-noabc`, a fixed 80 x 80 um die, and repair at the slow (`ss_n40C_1v60`) and fast (`ff_100C_1v95`) Liberty corners with a hold margin of 0.1 ns. The clock is 20 ns with 0.1 ns of uncertainty and a 5% derate (0.95 early, 1.05 late). Your inputs arrive 0.5 to 2 ns after the edge, and every output keeps 5 ns of setup before the next edge and 0.3 ns of hold after it, for the macro's input latches and for your own flops.

```
python3 -m zamsense.sequencer_flow
```

runs the flow into `$SIGNOFF_DIR/orfs` (by hand, `build/logic/sequencer_flow/orfs`) in about 90 s on 2 cores, counts the violations left by the detailed router, and times the routed block, `6_final.odb` with the flow's extracted parasitics, with `flow/slack.tcl` in OpenROAD at each corner alone.

| Figure | Result | Corner |
|---|---|---|
| Routing DRC violations | 0 | |
| Worst setup slack | 11.516 ns | slow |
| Worst hold slack | 0.166 ns | slow |
| Worst setup slack | 12.447 ns | fast |
| Worst hold slack | 0.136 ns | fast |

The figures come from the routed layout's extracted parasitics, in the run `signoff sim signoff/zamsense.toml sequencer_flow --corner tt`. The worst hold slack is on the pass-through of your address to the macro's A.

## Wake trace

The macro's `wake` bench follows the sequencer. `zam_wake_trace_tb.sv` starts the sequencer asleep, asks for the wake and requests the 16 reads of the checkerboard from then on, and `scripts/wake_trace.py` turns the macro's inputs at each edge into `benches/sequences/wake.seq`:

```
python3 scripts/wake_trace.py
python3 scripts/make_stimulus.py benches/sequences/wake.seq
```
