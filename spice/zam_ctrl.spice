* Macro control
* The inputs pass latches that are transparent while CLK is low, so the
* decoder settles during the setup time. The rising edge of CLK leaves here
* through one gate, the access enable, whose complement ACTB drives the row
* decoder's group enables.
.include zam_latch.spice

.subckt zam_ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SAE DONE HOLD HOLDB AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ ACTB RWLB PCHB RPCHB WDEN VDDP VSS

* input latches, cleared while HOLD is high (HOLDB low)
xlce CE CLK HOLDB ce_latched VDDP VSS zam_latch
xlwe WE CLK HOLDB we_latched VDDP VSS zam_latch
xla0 A0 CLK HOLDB AQ0 VDDP VSS zam_latch
xla1 A1 CLK HOLDB AQ1 VDDP VSS zam_latch
xla2 A2 CLK HOLDB AQ2 VDDP VSS zam_latch
xla3 A3 CLK HOLDB AQ3 VDDP VSS zam_latch
xld0 D0 CLK HOLDB DQ0 VDDP VSS zam_latch
xld1 D1 CLK HOLDB DQ1 VDDP VSS zam_latch
xld2 D2 CLK HOLDB DQ2 VDDP VSS zam_latch
xld3 D3 CLK HOLDB DQ3 VDDP VSS zam_latch
xld4 D4 CLK HOLDB DQ4 VDDP VSS zam_latch
xld5 D5 CLK HOLDB DQ5 VDDP VSS zam_latch
xld6 D6 CLK HOLDB DQ6 VDDP VSS zam_latch
xld7 D7 CLK HOLDB DQ7 VDDP VSS zam_latch
xld8 D8 CLK HOLDB DQ8 VDDP VSS zam_latch
xld9 D9 CLK HOLDB DQ9 VDDP VSS zam_latch
xld10 D10 CLK HOLDB DQ10 VDDP VSS zam_latch
xld11 D11 CLK HOLDB DQ11 VDDP VSS zam_latch
xld12 D12 CLK HOLDB DQ12 VDDP VSS zam_latch
xld13 D13 CLK HOLDB DQ13 VDDP VSS zam_latch
xld14 D14 CLK HOLDB DQ14 VDDP VSS zam_latch
xld15 D15 CLK HOLDB DQ15 VDDP VSS zam_latch
* CE complement: 2 um into the ready gate's 4 um pull-up
xmcebp ceb ce_latched VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcebn ceb ce_latched VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write complement
* drives the write enable's 8 um pull-up and the replica gate; it settles while CLK is low
xmwebp web we_latched VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwebn web we_latched VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready: CE latched high, the access not yet finished, DONE low
* It settles while CLK is low, through 4 um series pull-ups against 17 um of
* gate in the access enable and the replica gate, which sets most of CE's
* setup time; DONE pulls it down at once through 3 um.
xmreadyp1 ready_stack1 ceb VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmreadyp2 ready_stack2 finished ready_stack1 VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmreadyp3 ready DONE ready_stack2 VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmreadyn1 ready ceb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmreadyn2 ready finished VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmreadyn3 ready DONE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* access enable: CLK and ready
* CLK's pull-down sits next to the output, since CLK moves last. 6 um in series
* drive the decoder's four group enables and the precharge and write enable
* pull-ups, about 75 um of gate; the 8 um pull-up on ready ends the access at
* DONE. SAE ends the wordline sooner, at the decoder's group enable.
xmactp1 ACTB CLK VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmactp2 ACTB ready VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmactn1 ACTB CLK act_stack VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmactn2 act_stack ready VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xact ACTB VSS VSS VDDP VDDP act sky130_fd_sc_hd__inv_1

* finished: set by DONE or the write delay, cleared while CLK is low
* minimum sizes: nothing waits on it but the next edge
xmfinishp1 finishedb CLK VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfinishp2 finished_pull_up stop VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfinishp3 finishedb finished finished_pull_up VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfinishn1 finishedb CLK finished_pull_down VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfinishn2 finished_pull_down stop VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfinishn3 finished_pull_down finished VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfinish finishedb VSS VSS VDDP VDDP finished sky130_fd_sc_hd__inv_1

* stop: DONE on a read, write delay on a write
xstop DONE wdone VSS VSS VDDP VDDP stop sky130_fd_sc_hd__or2_1

* write delay, started only by a write
* The write latch gates the chain's input, so a read leaves the four delay
* cells still; the AND keeps the pulse's gate count.
xwstart act we_latched VSS VSS VDDP VDDP write_start sky130_fd_sc_hd__and2_1
xwd1 write_start VSS VSS VDDP VDDP write_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xwd2 write_delay1 VSS VSS VDDP VDDP write_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xwd3 write_delay2 VSS VSS VDDP VDDP write_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xwd4 write_delay3 VSS VSS VDDP VDDP wdone sky130_fd_sc_hd__dlygate4sd3_1

* replica precharge off with the access, back on once the wordline has fallen
* It must not wait for SAE: SAE falls only when the replica bitline is restored.
* The 4 um pull-up on ACTB turns the replica precharge off before the replica
* wordline, which leaves two gates after CLK too, passes the replica cells' threshold.
xlate1 ACTB VSS VSS VDDP VDDP actb_delayed sky130_fd_sc_hd__buf_1
xlate2 actb_delayed VSS VSS VDDP VDDP actlateb sky130_fd_sc_hd__buf_1
xmrprep1 RPCHB ACTB VDDP VDDP sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmrprep2 RPCHB actlateb VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrpren1 RPCHB ACTB replica_precharge_stack VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrpren2 replica_precharge_stack actlateb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* data precharge off one gate after the access starts, held off until SAE falls
* The 8 um pull-up on ACTB lifts the 17 columns' precharge gates (about 110 fF)
* ahead of the wordline; the 3 um stack brings the precharge back within the cycle.
xsaeb SAE VSS VSS VDDP VDDP saeb sky130_fd_sc_hd__inv_1
xmpchp1 PCHB ACTB VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpchp2 PCHB actlateb VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpchp3 PCHB saeb VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpchn1 PCHB ACTB precharge_stack1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpchn2 precharge_stack1 actlateb precharge_stack2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpchn3 precharge_stack2 saeb VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* write enable, one gate after the access starts, ahead of the wordline
* 8 um in series lift the 17 write drivers (about 110 fF); web's device sits
* at VDDP, so only ACTB's device switches at the edge.
xmwdenp1 write_enable_stack web VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmwdenp2 WDEN ACTB write_enable_stack VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmwdenn1 WDEN ACTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwdenn2 WDEN web VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* HOLD holds WDEN low while VDDP ramps and the gates above are unresolved
xmwdenhold WDEN HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica wordline on reads, ahead of the data wordline
* RWLB is a NAND of CLK, ready and the write complement, two gates ahead of
* the row gates, so the replica wordline leads WL15 by about as much as the
* predecoder gave it before the latches; CLK's pull-down sits next to the
* output. 2 um in series sets that lead against the replica driver's gate.
xmrwlp1 RWLB CLK VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrwlp2 RWLB ready VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrwlp3 RWLB web VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrwln1 RWLB CLK replica_stack1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrwln2 replica_stack1 ready replica_stack2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrwln3 replica_stack2 web VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
