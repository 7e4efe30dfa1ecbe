Design review
=============

The plan of the macro was reviewed against its specification before design work, by reviewers who worked concrete cases through it. A second review of the plan added cases S1 and S2. A review of the first working macro added cases R6 to R9, a review of their fixes R10 to R14, and a review of the built specification and of the plan for the drawn macro R15 to R23 (R23 is not taken up yet), a review of the drawn array R24 to R30, and continuous reads across every address bit U1. Each row below gives the failing case, its severity, the fix, and the test or run that covers it.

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
   * - R15
     - A drawn replica column with no slice under it and no metal2 neighbour would end 25 to 40% lighter than a data bitline, and a replica wordline with five pass gates and no wire would move SAE earlier against a data wordline that crosses 17 columns.
     - High
     - The replica column (``zam_replica_column``) is a bitcell column on the data bitline's metal2 track with VSS shields on both edges, and its bitline runs on through a dummy slice column of the slice's own cells (precharge, write driver held off, amplifier with its tail off). The replica wordline runs through a dummy row in every strip: bitcells with the data wordline's length and pass-gate load, their outer terminals open. The estimated 11.3 fF on the replica bitline is gone.
     - Rows ``replica_bitline_wiring`` (replica over data bitline's extracted capacitance, 0.95 to 1.05: 1.040, 13.78 against 13.26 fF) and ``replica_bitline_wiring_ff`` in ``signoff/zam_drawn.toml``, and the planted fault of the dummy slice column left out, which it catches. The stretch row ``replica_bitline_load`` compares the whole loads, devices included, and stays open at 1.12 to 1.15 (the detector's input gates; design notes). ``access`` prints ``wl15_to_rwl_ns`` (the replica wordline leads by 0.08 to 0.15 ns) and ``wl15_to_sae_ns`` at every corner, and the split rows run on the drawn replica. With the drawn loads SAE now comes late (0.46 ns after the wordline at ss), which leaves the replica pass-gate fault uncaught (pending, design notes).
   * - R16
     - The columns were not shielded, so each column's high bitline ran 0.44 um from its neighbour's falling one (1.44 fF in the slice, about 4 fF estimated with a drawn array), and the access bench read only the harmless alternating words.
     - High
     - A VSS shield runs on every column boundary in the bitcell, the replica column and the slice's three cells; the array's well-break row and the write driver's VSS rail tie them. The access sequence reads solid words as well as alternating ones, and the split Monte Carlo reads the farthest column with its strip's three other columns reading the same data.
     - ``scripts/coupling.py --neighbours`` on the extracted strip (0.289 fF across each shield, 4.3% of a bitline's wiring, held under 5% by ``tests/test_strip_extraction.py``); in the core's extraction no bitline couples more than 0.30 fF (2.3% of its wiring) to a neighbour. ``access`` prints ``split_solid_mv`` and ``split_alternating_mv``; ``sense_margin`` sets the same data in all four columns of the strip.
   * - R17
     - With the array flat, the Monte Carlo and aging rows would have stayed on lumped loads, and a flat extraction renames the nodes that the benches set by hierarchical name, so a lost ``.ic`` would start a cell at its metastable point.
     - High
     - The array is four listed strips (``zam_strip4``: four columns, all rows, the well-break row and the dummy row) and the replica column is its own cell; the read path holds one extracted strip (the farthest column and its three neighbours), the replica column and periphery and one extracted slice. Layout instances and labels carry the schematic's names, so the extractions name every cell's storage nodes (``xr15c3_q`` in a strip, ``xstrip3_xr15c3_q`` in the core, the replica column's tied nodes by labels), and the benches address nodes as the extractions name them.
     - ``tests/test_nodes.py`` resolves every node of every deck's and stimulus's ``.ic``, ``.nodeset``, ``.save``, ``.meas`` and ``wrdata`` lines, the nodes a deck's own elements join, and the initial states that the model and aging benches write, against the extracted netlists that the sign-off simulates. ngspice itself stops on an ``.ic`` of a node that does not exist, which is how the aging test first failed on a schematic strip.
   * - R18
     - The slice paints its precharge n-well on VDDP to its array-side edge, and a thin bitcell's pull-up well runs on VDD to the array's edge: abutted, they would join VDD to VDDP, and a gap under the kit's well spacing fails DRC.
     - High
     - A well-break row of 1.6 um at the bottom of every strip and of the replica column keeps the array's n-wells 1.29 um from the slices' (the kit asks 1.27 um) and carries the array's substrate taps, a VSS and a VDD strap and the shields' ties. Every n-well of the replica periphery is on VDDP.
     - LVS of ``zam_core`` in ``signoff/zam_drawn.toml`` with VDD and VDDP as separate ports, and DRC of the core in the kit's deck and Magic's full rules. ``pd_current`` simulates the core's extraction at ff, 1.98 V and 85 C.
   * - R19
     - The last CI used 186 CPU minutes and 2,004 s with only the slice extracted; the array's extraction and new rows were estimated at 215 to 260 CPU minutes.
     - Medium
     - Each macro bench and the aged cycles were timed once on a first extraction of the core, with their peak memory. The wake bench reads rows 15 and 0 after its wake instead of all 16 words, which the proof reads; the aged cycles run one read path a run and drop the aged idle cycle; ``pd_current`` preloads its data instead of writing it.
     - The README's table of CPU time and memory by bench, and the wall time of the CI run.
   * - R20
     - The write pulse was proven only on nominal devices: nothing showed that a cell four sigma weak in writeability flips within the pulse at fs and -20 C, nor at ff and 85 C.
     - High
     - A Monte Carlo write bench on the read path (its control, wordline driver, the extracted strip and slice) ramps the farthest cell's bitline with its wordline held at VDD for the trip voltage, and writes it through the control for the flip time and the wordline pulse. The recorded nominal sweep put the lowest trip at fs and 85 C, so that case has rows too. No design change was needed.
     - Bench ``write_margin`` (20 samples a case) and its rows: the trip, flip and pulse, mean and sigma, at fs and -20 C (``write_*_fs``) and at ff and 85 C (``write_*_ff``), the trip at fs and 85 C (``write_trip_*_fs_hot``), and the goals on the trip's mean minus four sigma (at least 0.1 VDD) and on the pulse's mean minus four sigma against twice the flip's mean plus four sigma. The recorded sweep is ``make sweep-write-margin``.
   * - R21
     - With the clock running the macro drew 178.3 uA in continuous reads at tt, 5.4 pJ a read of 16 bits, and nothing said where it went.
     - Medium
     - A copy of the top with a 0.1 ohm sense resistor on each block's supply splits the read current by block (``make read-charge``, deck written by ``scripts/make_charge_deck.py``). The core (precharge, amplifiers, write drivers and replica periphery on VDDP) took 118.3 of 178.3 uA before the re-timing, the control 35.8 uA. The re-timed read path ends the wordline sooner after SAE and swings the bitlines less.
     - ``make read-charge`` before and after the re-timing, recorded in ``doc/sweeps/read_charge.txt`` and the README's table; ``read_current`` in the sign-off. CI run of this change: 178.25 uA before and 196.66 uA after at tt; the aim of 120 uA is missed, and the breakdown names the core's VDDP (115 uA) and the control (47 uA).
   * - R22
     - At ss, 1.62 V and -20 C the access split into CLK to wordline 1.139 ns and SAE to Q 0.774 ns of 2.372 ns: the clock passed a kit flop, the WLEN gate, the predecoder, the row gate and the driver, and the NOR latch and output driver followed the amplifier.
     - Medium
     - Latches transparent while CLK is low take CE, WE, A and D, so the predecoders settle before the edge; the access enable is a NAND of CLK and ``ready``, and WLEN drives only the row gates. The amplifier keeps no state: a buffer and an NMOS-heavy inverter on each side pull QB or Q low, and the output driver keeps Q.
     - ``access`` prints ``clk_to_wl_ns`` and ``sae_to_q_ns`` at every corner and both temperature ends; the README compares them with the architecture's budgets. In this CI run at ss and -20 C: CLK to the wordline 0.488 ns (budget 0.7 ns), SAE to Q 0.425 ns (budget 0.4 ns, missed), access 1.194 ns (aim 1.5 ns).
   * - R24
     - The replica detector, a NOR of RBL and HOLD with two PMOS in series, tripped near 0 V: SAE came 0.46 ns after the wordline with a split of 1.13 V at ss, the wordline stayed on about 1 ns after SAE, and the replica pass-gate fault moved nothing.
     - High
     - The detector is an inverter on RBL with HOLD on a pull-down of its own; the SAE buffer drives the extracted SAE line from 24 um; six replica cells set SAE so that the split at fs and 85 C covers the aged requirement and its guard; DONE, a sibling of SAE from the buffer's first stage, ends WLEN through the control's ``ready`` and pulls WLEN down directly, and the replica wordline ends with ``ready``.
     - Rows ``wordline_after_sae`` (at most 0.25 ns, every corner and both temperature ends) and ``sense_bl_diff_required``; ``access`` prints ``rbl_at_sae_v`` and ``rbl_trip_v``; the replica pass-gate fault. In this CI run the wordline stays on 0.2665 ns after SAE at ss and -20 C and 0.2584 ns at 85 C (missed, in the pending list), 0.2405 ns at most at the other corners; the split at fs and 85 C is 232.1 mV (mean minus 3 sigma of 20 samples) against the bar of 197.3 mV.
   * - R25
     - ``pd_current`` printed VDDP's highest value in its window but judged only the current, so a header whose discharge NMOS is mis-wired would read a falsely low current from VDDP's own charge.
     - Medium
     - The post step withholds ``ipd_ua`` unless VDDP stays under a tenth of VDD over the window, and prints that level as a share of VDD.
     - Row ``pd_vddp_discharged`` (at most 0.1 VDD, ff) and the planted fault of the header's discharge NMOS with its gate on VSS, which it catches in the single ``pd_current`` run. In this CI run VDDP stays under 0.0152 VDD at ff.
   * - R26
     - The aged requirement of 93.3 mV was typed into two rows, the offset sigma into the aging bench, and the guarded goal took the cold aged offset.
     - Medium
     - Goals compute the requirement from this run's rows: the larger aged offset of ``sense_aging`` at ss and its two temperature ends (the locked row at -20 C, ``sa_offset_aged_hot`` at 85 C) plus six times the larger offset sigma (the locked row at ss, ``sa_offset_sigma_split`` at fs and 85 C, the split row's corner). The aging bench takes its sigma as an argument, and a goal holds that sigma at or above both measured ones. The split row keeps a bar: the split that the sense timing was sized to.
     - Goals ``aged_requirement_mv``, ``sense_margin_split_mv``, ``sense_margin_guarded_mv``, ``macro_split_margin_mv`` and ``aged_read_sigma_margin_mv`` of ``signoff/zamsense.toml``. In this CI run the requirement is 104.5 mV: the aged offset at 85 C, 9.64 mV, plus six times the sigma at fs and 85 C, 15.81 mV.
   * - R27
     - ``core_far_split`` drove the drawn WL15 from an ideal 100 ps ramp and took the split 0.2 ns later at every corner.
     - Medium
     - The bench drives WL15 through the row driver's cell and the replica wordline through the replica periphery's own driver, from the same input edge, and takes the split when the core's own SAE rises.
     - Row ``core_far_split`` of ``signoff/zam_drawn.toml`` at tt, ss and ff on the core's extraction. In this CI run 1,061.2 mV at ss, 1,147.8 mV at most.
   * - R28
     - The node test read only the top folder's decks.
     - Medium
     - The node test resolves every deck under ``benches/`` and its sub-folders, with the deck's own subcircuits, and each generated stimulus. It found the array's capacitance benches setting ``.nodeset`` on ``xdut.xrNcM.q``, which the strip's extraction names ``xrNcM_q``, and on the dummy rows' cells, whose nodes the extraction leaves unnamed; both decks were mended.
     - ``tests/test_nodes.py``, with the renamed instances of ``tests/cases/nodes/renamed_instance.txt`` (a strip in the core, the core in the top, the read core in the read path), each of which must leave a named deck's nodes unresolved.
   * - R29
     - The access bench read rows 12 to 15 only, so A2 and A3 never moved, and reads outside the deck's 50 ps pacing timed CLK to the wordline up to 0.23 ns late.
     - Medium
     - The access sequence reads row 0 after row 15 and back, and row 7 after row 8 and back, a row just after a write that flips it, and the solid words; the stimulus generator paces every read of a sequence that asks for it (``read_pace``, ``read_window``), and the wake sequence's timed read too.
     - Rows ``access_time`` and ``other_wordline_peak`` (every other saved wordline under 160 mV) over every read of the access bench; ``tests/test_stimulus.py`` checks that every read of the access sequence is paced and that every address bit moves. In this CI run every other saved wordline stays under 15.3 mV (ff, 85 C).
   * - R30
     - The sign-off took 235 to 246 CPU minutes, so a two-core machine could not finish CI in 120 minutes, and ``.ci/run`` started seven runs at once whatever the cores.
     - High
     - ``.ci/run`` starts one run a core as far as the memory allows (2.65 GB a macro run, 3 GB kept free). The proof takes twice the default relative tolerance, the write bench's trip ramp runs at 25 mV/ns, and the split bench is paced around its read with steps of up to 2 ns elsewhere, each checked against a finer run.
     - The README's run-time table from the CI run. See the README's Run time.
   * - U1
     - Reads of words 0 and 15 in turn drew 206.1 uA at tt.
     - Medium
     - WLEN gated per row group, write delay on writes only, header sense halved, keeper cut while driven.
     - ``read_current``, words 0 and 15.
