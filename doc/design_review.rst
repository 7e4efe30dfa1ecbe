Design review
=============

The plan of the macro was reviewed against its specification before design work, by reviewers who worked concrete cases through it. A second review of the plan added cases S1 and S2. Each row below gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a long power-down, the wordline pull-downs released with PD while VDDP was still ramping. Control flops that powered up with WLEN or WDEN set could raise a wordline onto discharged bitlines and flip or overwrite a row. The replica wordline had no pull-down.
     - High
     - HOLD, which is PD or VDDP low, drives all 16 wordline pull-downs, a replica wordline pull-down, the Q clamps and the control's asynchronous reset. HOLD also cuts off the pull-up of every wordline driver, so that no driver fights its pull-down while VDDP ramps.
     - Bench ``wake``: starts from power-down levels with the control preset to a write in flight, and prints its figure only if no wordline passes 0.3 V and all 256 bits read back.
   * - R2
     - The kit's sf section is fast NMOS with slow PMOS and fs the reverse, so sizing the write at sf and -20 C tested the easiest write.
     - High
     - Corners sf at 85 C (read stability) and fs at -20 C (writeability). The write pulse is checked at fs at both temperature ends, and the SNM rows run both temperature ends at every corner.
     - Rows ``read_snm_mean`` and ``read_snm_sigma`` at both temperatures of every corner, and ``function`` at fs and -20 C. The crossing runs outside CI (fs at 85 C, sf at -20 C, ss at 85 C) are not run yet and stand on the pending list.
   * - R3
     - PD was not tied to the clock, so the second edge after PD fell could come 21 ns later, before VDDP and the precharge had settled.
     - High
     - PD is launched by a rising-edge flop on CLK and changes only at an edge where CE is low. The first access is taken at the second edge.
     - Stimuli of ``wake``, ``proof`` and ``pd_current`` drive PD from a clock edge with CE low. The sequencer bench is not built yet.
   * - R4
     - No bench carried data through a real power-down. VDDP fell about 1 mV per microsecond by leakage, so wake and retention were never exercised.
     - Medium
     - An always-on NMOS in the header discharges VDDP while PD is high. The proof reads all 16 words after the wake, and ``pd_current`` prints its figure only if every bit reads back.
     - Benches ``proof`` (768 bits), ``pd_current`` and ``wake``.
   * - R5
     - The run-time budget had no margin for planted faults, the slice's DRC, LVS and extraction, or the build.
     - Medium
     - The sense-margin Monte Carlo runs on the read path, not the whole macro, and faults aim at short benches.
     - The README records the wall time of the last whole ``signoff run``.
   * - S1
     - The access row can pass on the schematic slice while the drawn slice's wiring would push the access time over 5 ns, and nothing else reports the miss.
     - High
     - Once the slice is drawn, the access bench must run the extracted slice netlist in all four slices at every corner and temperature, and fail if that netlist is missing.
     - Not built yet: the slice layout is on the pending list with this rule.
   * - S2
     - A skewed inverter on VDD that senses VDDP cannot trip near 0.8 VDD. It trips near 0.6 V, so HOLD would release while the periphery PMOS devices are still off.
     - High
     - VDDP is sensed at the source of a PMOS with its gate at VSS, working against a weak NMOS, followed by an inverter on VDD. HOLD then releases only once a PMOS on VDDP conducts well.
     - Rows ``hold_release_margin`` (at least 150 mV above the VDDP at which a periphery PMOS passes 1 uA/um) and ``hold_release_level`` (at most 0.85 VDD), at every corner and both temperature ends.
