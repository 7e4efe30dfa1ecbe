Design review
=============

The plan of the macro was reviewed against its specification before design work, by reviewers who worked concrete cases through it. A second review of the plan added cases S1 and S2. A review of the first working macro added cases R6 to R9, and a review of their fixes R10 to R14. Each row below gives the failing case, its severity, the fix, and the test or run that covers it.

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
     - Rows ``read_snm_mean`` and ``read_snm_sigma`` at both temperatures of every corner, and ``function`` at fs and -20 C. The crossing runs outside CI (``make crossings``, recorded in the crossing runs document) run each block's shortest bench at ss and -20 C, ff at 85 C and 1.62 V, fs at 85 C, sf at -20 C, and the passives against the transistors.
   * - R3
     - PD was not tied to the clock, so the second edge after PD fell could come 21 ns later, before VDDP and the precharge had settled.
     - High
     - PD is launched by a rising-edge flop on CLK and changes only at an edge where CE is low. The first access is taken at the second edge.
     - Stimuli of ``wake``, ``proof`` and ``pd_current`` drive PD from a clock edge with CE low; the ``wake`` sequence is written from the sequencer's trace by ``scripts/wake_trace.py``. The bench ``sequencer_bench`` checks that the sequencer changes PD only at edges with CE low to the macro, and the row ``wake_settle`` holds VDDP, HOLD and the farthest column's bitlines settled within a third of the wait to the second edge, at every corner and both temperature ends.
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
     - Every macro bench lists the slice with its layout key, so it simulates the extracted slice in all four places. With ``build/layout/zam_slice4.gds`` moved away, ``signoff sim signoff/zamsense.toml access --corner tt`` gave no value in both runs and both access rows stood as not measured.
   * - S2
     - A skewed inverter on VDD that senses VDDP cannot trip near 0.8 VDD. It trips near 0.6 V, so HOLD would release while the periphery PMOS devices are still off.
     - High
     - VDDP is sensed at the source of a PMOS with its gate at VSS, working against a weak NMOS, followed by an inverter on VDD. HOLD then releases only once a PMOS on VDDP conducts well.
     - Rows ``hold_release_margin`` (at least 150 mV above the VDDP at which a periphery PMOS passes 1 uA/um) and ``hold_release_level`` (at most 0.85 VDD), at every corner and both temperature ends.
   * - R6
     - The duty-factor cycles raised SAE 50 ps after the wordline and held it for half a period, so the tail and the high side were stressed for about 47% of the time, while the macro's SAE is a pulse of about 7% of the period. The aged offset and delay rise did not belong to the macro.
     - High
     - The cycles run the amplifier in its column on the read path, with the macro's control, replica path and SAE, for a read of '0', a read of '1' and an idle cycle, in the one command bench ``sense_aging``.
     - ``sense_aging`` prints ``sae_delay_ps`` and ``sae_width_ns`` of its cycles. The test ``test_longer_enable_stresses_the_tail_longer`` shows that a longer SAE pulse gives the tail a larger duty factor, and ``test_cycles_of_the_sense_amplifier`` runs the read-path cycles.
   * - R7
     - SAE fired with 899.9 mV of bitline differential where the aged amplifier needed 84.7 mV, so the access time and the read current paid for a split that nothing used.
     - High
     - The replica bitline carries a data bitline's load with five replica cells, the wordline ends at SAE, and the timing was iterated with the duty factors until the aged requirement (aged offset plus six offset sigmas) stopped moving. The guard of 38 mV covers two standard errors of the fixed-seed statistics.
     - Rows ``sense_bl_diff``, ``sense_bl_diff_required``, ``macro_split_at_sae``, ``aged_read_correct`` and ``aged_read_margin``, and the goals ``sense_margin_mv`` and ``sense_margin_guarded_mv``. The sizing passes are in the design notes.
   * - R8
     - The whole sign-off took 1,944 s on 8 cores on schematics, because every macro bench held its largest step to 0.1 ns over the whole run.
     - Medium
     - Steps of 0.6 ns while VDDP ramped let the trapezoidal rule settle 36 cells of the wake bench in their other state. The macro benches now take a largest step of 2 ns, with breakpoints every 250 ps across each VDDP ramp, and the access bench every 50 ps through each read. A flip still withholds the bench's figure.
     - The README's table of CPU time by bench from the CI run (163 CPU minutes), and the CI run with the extracted slice, whose sign-off took 1,397 s on 8 cores (the whole CI 1,531 s).
   * - R9
     - No bench powered the macro up from VDD at 0 V, so nothing showed that the control leaves reset idle.
     - Medium
     - A power-up bench ramps VDD from 0 V with PD and CE low, checks that no wordline, SAE or WDEN rises before the first access, and then writes and reads. It found WDEN at 317 mV at ss and -20 C, so HOLD now holds WDEN and SAE low as it does the wordlines.
     - Bench ``power_up`` and its rows ``power_up_bits_correct`` (fs, 85 C) and ``power_up_bits_correct_late_hold`` (sf, -20 C), placed by the recorded sweep ``make sweep-power-up`` over every corner and both temperature ends. The ``wake`` bench also withholds its figure if SAE or WDEN rises during the wake.
   * - R10
     - The split at SAE was estimated to be smallest at fs and -20 C, where the detector's trip is highest.
     - High
     - The sense margin was swept over every corner and both temperature ends (``make sweep-sense-margin``), and the timing sized at the smallest split found, with the guard stated. The aged 6-sigma read runs at fs as well as ss.
     - Rows ``aged_read_correct`` and ``aged_read_margin`` at ss and fs at both temperature ends, ``macro_split_at_sae`` at every corner, and ``access`` printing ``rbl_trip_v``, the replica bitline's level where the detector's output crosses half the supply, at every corner.
   * - R11
     - With a layout key on the slice alone, the read path, the offset rows and the 6-sigma read would have stayed schematic, and the replica bitline would have missed the slice's wiring.
     - High
     - ``zam_readpath`` is built around one ``zam_slice4``. The amplifier, precharge and write driver have their own layout keys, and the replica bitline carries the array's wire plus the extracted wiring of the farthest column's bitlines.
     - ``access`` prints ``split_mv`` in the macro, held by ``macro_split_at_sae``. The netlist of every ``sense_margin`` run holds the extracted slice. The test ``test_replica_bitline_carries_the_extracted_wiring`` compares the replica bitline's capacitor with a fresh extraction.
   * - R12
     - Ending the wordline through the access flop's reset would have brought the precharge back 0.2 to 0.3 ns after SAE, before the aged amplifier had decided.
     - High
     - WLEN is gated by SAE, so the wordline ends at SAE, and the data precharge stays off until SAE falls. The replica precharge follows the access flop alone, so that it cannot wait on SAE.
     - ``sense_aging`` prints the time from SAE to the precharge and from SAE to the decision for each data value, and the row ``aged_read_margin`` holds them at least 100 ps apart at ss and fs at both temperature ends.
   * - R13
     - A sequencer busy for WAKE_CYCLES edges takes the first read at the third edge, 59.7 ns after PD falls, and its data come after 60 ns. The ``wake`` bench stayed green because its sequence read at the second edge, and the model accepted any later access.
     - High
     - ``logic/zam_wake_seq.sv`` loads its busy count with WAKE_CYCLES - 1 when PD falls, so CE to the macro is low only at the edges before edge WAKE_CYCLES = 2 and the first access is taken at that edge. The model gives X on Q for an access at the first edge after PD falls.
     - ``sequencer_bench`` (row ``sequencer_bench_failures``) checks the first access at exactly the second edge and its data within 60 ns of PD falling in the model, and fails a sequencer built with WAKE_CYCLES of 1 or 3 (``tests/test_sequencer.py``). The planted fault ``tests/faults/wake_count_one_edge_long.patch``, R13's count, fails that row.
   * - R14
     - Monte Carlo and power-up rows at every corner would have pushed the sign-off far past 30 minutes.
     - High
     - Each bench's CPU time was measured first. The sense-margin and power-up rows run in CI only where they bind, shown by ``make sweep-sense-margin`` and ``make sweep-power-up``, the planted circuit faults are aimed at ``hold_trip``, a DC sweep, and at the read path's ``sense_margin``, and the model bench takes its transistor access from the read path (about 2 CPU minutes a corner with its block benches) instead of the macro.
     - The README's table of CPU time by bench and the wall time of the CI run.
