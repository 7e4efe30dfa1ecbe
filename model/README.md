# Behavioural model of the macro

`zam_sram16x16.sv` is a real-number SystemVerilog model of the 16x16 macro for Icarus Verilog 13 (`iverilog -g2012`, `timescale 1ns/1fs`). It holds 16 words of 16 bits, takes one access at each rising CLK edge with CE high, and puts read data on Q one access time after the edge. The access time follows from the read path's stages (CLK to wordline, wordline to SAE, the sense amplifier and the output driver), whose delays come from a parameter file that block benches write for each corner. Power-down keeps the words, clamps Q low while HOLD is high, and the model takes the first access at the second rising edge after PD falls, as the macro does.

The model is meant for benches around the macro (the wake-up sequencer's bench and any long record), never for the transistor figures. Every figure it gives is a model figure.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | A rising edge with CE high is an access |
| CE | input | Access enable, sampled at the rising edge |
| WE | input | Write when high, read when low, sampled with CE |
| A[3:0] | input | Word address, sampled with CE |
| D[15:0] | input | Write data, sampled with CE |
| PD | input | Power-down when high, words kept |
| Q[15:0] | output | Read data, held until the next read's data arrive, 0 while HOLD is high |

| Parameter | Default | Description |
|---|---|---|
| PARAMS | "" | Parameter file, used when no `+zam_params=PATH` plusarg is given |
| LOAD_FF | 10.0 | Load on each output in fF |
| VDD | 0.0 | Supply in V. At 0.0 the model runs at the file's `vdd_v` |

Icarus 13 cannot pass a string parameter of one module on to another (`Unable to bind variable`), so give PARAMS as a literal in the instance or use the plusarg. A testbench can preload words at time zero through `dut.memory[ADDRESS]`, and read `dut.t_access` and `dut.hold` (HOLD).

## Parameter file

The file is plain text with one `name = value` a line. Text after `#` is a comment, and blank lines are ignored. Every name below must appear exactly once, with a number as its value. A missing, unknown or repeated name, a value that is not a number, a split at SAE that is not positive or an access time that is not positive stops the simulation with `$fatal`, naming the file and the line.

| Name | Unit | Meaning |
|---|---|---|
| vdd_v | V | Supply at which the file's delays were taken |
| clk_to_wl_ns | ns | CLK at VDD/2 to the wordline at VDD/2 |
| wl_to_sae_ns | ns | Wordline to SAE through the replica bitline and its detector |
| bitline_rate_mv_per_ns | mV/ns | Growth of the farthest cell's bitline split while the wordline is on |
| sense_base_ns | ns | Sense delay at a split of 1000 mV |
| sense_tau_ns | ns | Growth of the sense delay per natural log of 1000 mV over the split |
| out_base_ns | ns | Output driver delay with no load |
| out_ns_per_ff | ns/fF | Output driver delay per fF of load |
| hold_release_ns | ns | PD falling to HOLD falling |
| supply_per_v | 1/V | Relative change of every delay per volt away from `vdd_v` (negative is faster at a higher supply) |

## Equations

With the supply V equal to VDD, or to `vdd_v` when VDD is 0:

```
split_mv  = bitline_rate_mv_per_ns * wl_to_sae_ns
sense_ns  = sense_base_ns + sense_tau_ns * ln(1000 / split_mv)
output_ns = out_base_ns + out_ns_per_ff * LOAD_FF
t_access  = (clk_to_wl_ns + wl_to_sae_ns + sense_ns + output_ns) * (1 + supply_per_v * (V - vdd_v))
```

Each term is a named real or function in the model (`split_at_sae`, `sense_delay`, `output_delay`, `supply_factor`). With `+zam_verbose` the model prints them once at time zero, and each access as it happens. It prints nothing else in normal operation.

## Operation

A write stores D into word A at the edge and leaves Q alone. A read captures word A at the edge, and Q takes it at edge + t_access. With PD high the words are kept and HOLD is high. HOLD stays high for `hold_release_ns` after PD falls, and Q is 0 while it is. The output latch loses its state in power-down, so after HOLD falls Q is X until the first read's data arrive. The first edge after PD falls must find CE low, and the first access is taken at the second edge or later.

When the interface is broken, the model shows it with X and a `$warning`. An X on Q set by these cases overrides the HOLD clamp and stays until the next good read's data arrive.

| Case at the rising edge | Result |
|---|---|
| Access while PD is high, at the first edge after PD falls, or while HOLD is still high | A read makes Q X at the edge, a write makes word A X |
| PD changes after an edge at which CE was high, before the next edge | Q X, and word A X if that access was a write |
| CE unknown | Q X if WE is low, word A X if WE is high, both if WE is unknown |
| WE unknown with CE high | Q X and word A X |
| A unknown with CE high | A read makes Q X, a write makes every word that A can reach X |
| D partly unknown at a write | Only the unknown bits are stored as X |
| A read before the data of the read before have arrived | Q X at the later read's data time |

## Running it

`zamsense/model_sim.py` replays a bench sequence (`benches/sequences/NAME.seq`, read with the project's own parser) on the model through `zam_access_tb.sv`, and times the reads as `zamsense.access` does on transistor waves. It writes the testbench's vector file and the compiled program into the folder that you give it:

```
python3 -m zamsense.model_sim tests/cases/model/known.params benches/sequences/access.seq --folder build/model/access
```

| Option | Default | Description |
|---|---|---|
| --load-ff | 10 | Load on each output in fF |
| --vdd | the file's vdd_v | Supply in V |
| --folder | build/model_sim | Run folder |

It prints `tacc_ns` (the worst time, over the reads whose word is the inverse of the read before, from the CLK edge to each Q bit's last change before the strobe), `bits_correct` and `reads`, and exits with an error for a missing tool, a compile error, a `$fatal`, a model warning, a non-zero exit, a missing or unparsed line, or a wrong read. From Python, `run_access(params_path, sequence_path, folder, load_ff=10.0, vdd=None)` returns the same figures as a dict and raises `ModelError`.

With the test parameter set `tests/cases/model/known.params`, the command above prints the figures below. They come from the model, and the tests work the access time out from the equations.

| Figure | Value |
|---|---|
| tacc_ns | 2.206563 |
| bits_correct | 80 |
| reads | 5 |

`python3 -m pytest -q tests/test_model.py` runs the model's tests, in about 2 s.

## What it does not model

The model has no bitline, supply or temperature dynamics other than the one supply factor, no write time, no timing checks on the inputs (setup, hold or pulse width), no power and no aging. The wordline, SAE and precharge are not signals of the model. The access time is one figure for every word and bit, set by the farthest cell, so every Q bit moves at the same time. Power-up from VDD at 0 V is not modelled, and the words start unknown.
