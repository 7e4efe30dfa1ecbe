# Sense amplifier aging

BTI aging of the sense amplifier under the flag workload. The bench `sense_aging` measures each device's stress duty factor, ages a copy of the amplifier by it, and compares sense delay and systematic offset before and after; `sa_offset` measures the untrimmed offset of each mismatch sample.

## Workload file

`flag.workload` is TOML:

| Key | Meaning |
|---|---|
| `period_ns` | Clock period in ns, above 0 |
| `[shares]` `read0`, `read1`, `idle` | Fractions of clock cycles that read a '0', read a '1', or do nothing (precharge on, no wordline, no sense enable); each from 0 to 1, summing to 1 |

All four keys are required and no other key is allowed. The data value with the larger share is the one read most often: it sets the output latch before every measured cycle and offset search.

## Duty-factor file

Plain text, one device a line: instance name as in the netlist, type (`nmos` or `pmos`), and duty factor from 0 to 1, separated by spaces. Text after `#` is a comment. Every transistor of `zam_sa` must be listed once, and no other device.

```
# device type duty
XMTAIL nmos 0.4726
XMRON pmos 0.5277
```

A duty factor is the workload-weighted fraction of time that the device's V_GS (NMOS, PBTI) or V_SG (PMOS, NBTI) is at least VDD/2, taken from one simulated cycle of each kind, with the output latch holding the value read most often before it. The source is the lower diffusion terminal of an NMOS and the higher one of a PMOS.

## Sense timing of the cycles

The cycles in `benches/aging/cycle.sp` run the amplifier on the farthest column of the read path (`zam_readcore` in `spice/zam_readpath.spice`), so the macro's own control, replica path and SAE time them. Each column powers up, takes an idle edge, and then the measured edge reads the farthest cell or stays idle. `sense_aging` prints the SAE delay after the wordline and the SAE width that its reads had (`sae_delay_ps`, `sae_width_ns`), and the sense delay is taken at the bitline split that this SAE leaves.

The aged run adds two columns that read 0 and 1 with an input offset of six sigmas (6 x 9.46 mV, the sa_offset row at ss) against the data. They print whether the aged amplifier still reads right (`aged_read_correct`) and the time from its decision to the return of the precharge (`aged_read_margin_ps`).

## Aged netlist

`.subckt zam_sa_aged` has the ports of `zam_sa`. Each transistor's gate sits behind a DC source of 30 mV times its duty factor: an NMOS sees its outer gate minus the shift, a PMOS its outer gate plus the shift, so that each has the weaker drive of a raised |Vt|.

## Running

```
signoff sim signoff/zamsense.toml sense_aging --corner ss --samples 0
signoff sim signoff/zamsense.toml sa_offset --corner ss --samples 5
python3 -m zamsense.duty --process ss --temp -20 --vdd 1.62     # duty factors outside signoff
python3 -m zamsense.aging NETLIST DUTY OUT                      # aged copy from a duty-factor file
python3 -m pytest tests/test_aging.py tests/test_duty.py tests/test_search.py
```

The bench decks are in `benches/aging/`: `column.sp` (16 cells with the array's wire estimate), `cycle.sp` (read and idle cycles on the read path), `column_cap.sp` and `offset.sp` (offset search on the column's measured bitline capacitance). Each run leaves its decks, logs, waveforms, duty-factor file and aged netlist in the run's folder.
