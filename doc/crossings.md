# Crossing runs

The sign-off runs the macro at its five corners (tt, ss at 1.62 V and -20 C, ff at 1.98 V and 85 C, sf at 1.62 V and 85 C, fs at 1.62 V and -20 C). The specification's ranges also allow the crossings between them. Before the corners count as closed, each block's shortest bench was run once at those crossings, outside CI. The read-path blocks (control, decoder, wordline driver, replica path and output driver) share the read path's `sense_margin` bench, and the drawn slice's cells run on their extraction.

| Block | Shortest bench | Configuration |
|---|---|---|
| Bitcell | `snm`, read SNM at 1.62 V, both temperature ends | `benches/crossings/zamsense.toml` |
| Header and HOLD | `hold_trip`, HOLD release against VDDP, both temperature ends | `benches/crossings/zamsense.toml` |
| Control, decoder, wordline driver, replica path, output driver | `sense_margin`, split at SAE on the read path | `benches/crossings/zamsense.toml` |
| Sense amplifier | `sa_delay`, SAE to the deciding output with 50 mV | `benches/crossings/zam_drawn.toml` |
| Precharge and write driver | `restore`, precharge after a write | `benches/crossings/zam_drawn.toml` |

The two crossing configurations include the sign-off configurations and add the passive corners: `ss_lowrc` (ss transistors at 1.62 V and -20 C with low resistance and capacitance) and `ff_highrc` (ff at 1.98 V and 85 C with high). The slice's adds fs and sf, which its own configuration leaves out.

## Running them

```
make crossings JOBS=2
```

This runs the benches below at each case with 4 mismatch samples where a row has samples, and writes every printed line to `doc/sweeps/crossings.txt`. The figures here come from that file, made on 2026-12-24 with the extracted slice.

| Case | Command | Split at SAE, mean - 3 sigma (4 samples) | Read SNM mean, worst | HOLD margin, level | SA delay | Restore |
|---|---|---|---|---|---|---|
| Slow and cold | `--corner ss` | 243.6 mV | 414.9 mV | 207.1 mV, 0.650 VDD | 0.176 ns | 0.798 ns |
| Fast and hot at low supply | `--corner ff --at vdd=1.62` | 208.5 mV | 384.8 mV | 282.3 mV, 0.611 VDD | 0.152 ns | 0.569 ns |
| fs hot | `--corner fs --at temp=85` | 220.8 mV | 438.4 mV | 552.0 mV, 0.627 VDD | 0.216 ns | 0.589 ns |
| sf cold | `--corner sf --at temp=-20` | 212.4 mV | 362.9 mV | 231.0 mV, 0.682 VDD | 0.125 ns | 0.806 ns |
| Slow transistors, low RC | `--corner ss_lowrc` | 233.6 mV | 414.9 mV | 207.1 mV, 0.650 VDD | 0.176 ns | 0.798 ns |
| Fast transistors, high RC | `--corner ff_highrc` | 246.7 mV | 384.8 mV | 440.1 mV, 0.585 VDD | 0.107 ns | 0.483 ns |

| Limit | Split at SAE | Read SNM mean | HOLD margin, level | SA delay | Restore |
|---|---|---|---|---|---|
| | at least 91.5 mV (aged requirement; the run's rows held the earlier 89.8 mV) | at least 40 mV | at least 150 mV, at most 0.85 VDD | at most 0.3 ns | at most 2 ns |

Every block works and meets its rows at every crossing, so no case was added as a row. The macro uses none of the kit's resistors or capacitors (its wire loads are estimates or extraction), so the passive corners move only the split, by 4% against ss, within the spread of 4 samples.

The crossings did not run the macro benches (`proof`, `access`, `wake`, `pd_current`, `read_current`, `power_up`) or the aging bench, since every block in them has a shorter bench above.
