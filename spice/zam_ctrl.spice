* Macro control
.subckt zam_ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SAE DONE HOLD HOLDB AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WLEN RWLB PCHB RPCHB WDEN VDDP VSS

* input flops, cleared while HOLD is high
xfa0 CLK A0 HOLDB VSS VSS VDDP VDDP AQ0 sky130_fd_sc_hd__dfrtp_1
xfa1 CLK A1 HOLDB VSS VSS VDDP VDDP AQ1 sky130_fd_sc_hd__dfrtp_1
xfa2 CLK A2 HOLDB VSS VSS VDDP VDDP AQ2 sky130_fd_sc_hd__dfrtp_1
xfa3 CLK A3 HOLDB VSS VSS VDDP VDDP AQ3 sky130_fd_sc_hd__dfrtp_1
xfwe CLK WE HOLDB VSS VSS VDDP VDDP weq sky130_fd_sc_hd__dfrtp_1
xfd0 CLK D0 HOLDB VSS VSS VDDP VDDP DQ0 sky130_fd_sc_hd__dfrtp_1
xfd1 CLK D1 HOLDB VSS VSS VDDP VDDP DQ1 sky130_fd_sc_hd__dfrtp_1
xfd2 CLK D2 HOLDB VSS VSS VDDP VDDP DQ2 sky130_fd_sc_hd__dfrtp_1
xfd3 CLK D3 HOLDB VSS VSS VDDP VDDP DQ3 sky130_fd_sc_hd__dfrtp_1
xfd4 CLK D4 HOLDB VSS VSS VDDP VDDP DQ4 sky130_fd_sc_hd__dfrtp_1
xfd5 CLK D5 HOLDB VSS VSS VDDP VDDP DQ5 sky130_fd_sc_hd__dfrtp_1
xfd6 CLK D6 HOLDB VSS VSS VDDP VDDP DQ6 sky130_fd_sc_hd__dfrtp_1
xfd7 CLK D7 HOLDB VSS VSS VDDP VDDP DQ7 sky130_fd_sc_hd__dfrtp_1
xfd8 CLK D8 HOLDB VSS VSS VDDP VDDP DQ8 sky130_fd_sc_hd__dfrtp_1
xfd9 CLK D9 HOLDB VSS VSS VDDP VDDP DQ9 sky130_fd_sc_hd__dfrtp_1
xfd10 CLK D10 HOLDB VSS VSS VDDP VDDP DQ10 sky130_fd_sc_hd__dfrtp_1
xfd11 CLK D11 HOLDB VSS VSS VDDP VDDP DQ11 sky130_fd_sc_hd__dfrtp_1
xfd12 CLK D12 HOLDB VSS VSS VDDP VDDP DQ12 sky130_fd_sc_hd__dfrtp_1
xfd13 CLK D13 HOLDB VSS VSS VDDP VDDP DQ13 sky130_fd_sc_hd__dfrtp_1
xfd14 CLK D14 HOLDB VSS VSS VDDP VDDP DQ14 sky130_fd_sc_hd__dfrtp_1
xfd15 CLK D15 HOLDB VSS VSS VDDP VDDP DQ15 sky130_fd_sc_hd__dfrtp_1

* access flop: set by an edge with CE high, cleared by stop or HOLD
xfact CLK CE actrstb VSS VSS VDDP VDDP act sky130_fd_sc_hd__dfrtp_2
xnrst HOLD stop VSS VSS VDDP VDDP actrstb sky130_fd_sc_hd__nor2_1

* stop: SAE on a read, write delay on a write
xstop sae_local wdone VSS VSS VDDP VDDP stop sky130_fd_sc_hd__or2_1
xsaein SAE VSS VSS VDDP VDDP sae_local sky130_fd_sc_hd__buf_1
xwd1 act VSS VSS VDDP VDDP actd1 sky130_fd_sc_hd__dlygate4sd3_1
xwd2 actd1 VSS VSS VDDP VDDP actd2 sky130_fd_sc_hd__dlygate4sd3_1
xwd3 actd2 VSS VSS VDDP VDDP actd3 sky130_fd_sc_hd__dlygate4sd3_1
xwd4 actd3 VSS VSS VDDP VDDP actd4 sky130_fd_sc_hd__dlygate4sd3_1
xwdone actd4 weq VSS VSS VDDP VDDP wdone sky130_fd_sc_hd__and2_1

* wordline enable, ended by the replica's DONE
* WLEN reaches the predecoder two stages after the access flop, one stage
* after the complement addresses, so the old row cannot be selected again.
xwlen1 act VSS VSS VDDP VDDP wlen1 sky130_fd_sc_hd__buf_1
xwlen2 DONE act VSS VSS VDDP VDDP WLEN sky130_fd_sc_hd__and2b_4

* replica precharge off with act, back on once the wordline has fallen
* It must not wait for SAE: SAE falls only when the replica bitline is restored.
xpre1 wlen1 VSS VSS VDDP VDDP actlate sky130_fd_sc_hd__buf_1
xrpre act actlate VSS VSS VDDP VDDP RPCHB sky130_fd_sc_hd__or2_1

* data precharge held off until SAE falls, so the amplifier decides first
xpre2 act actlate sae_local VSS VSS VDDP VDDP pchbn sky130_fd_sc_hd__or3_2
xpre3 pchbn VSS VSS VDDP VDDP PCHB sky130_fd_sc_hd__buf_8

* write enable
xwden act weq VSS VSS VDDP VDDP WDEN sky130_fd_sc_hd__and2_4
* HOLD holds WDEN low while VDDP ramps and the gates above are unresolved
xmwdenhold WDEN HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica wordline on reads
* It leads the data wordline by the predecoder's two stages, so SAE fires
* soon after the data wordline instead of a detector delay later.
xweb weq VSS VSS VDDP VDDP web sky130_fd_sc_hd__inv_1
xrwlb WLEN web VSS VSS VDDP VDDP RWLB sky130_fd_sc_hd__nand2_2
.ends
