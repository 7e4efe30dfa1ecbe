* Replica path
.subckt zam_replica RWLB PCHB HOLD SAE RBL VDD VDDP VSS
* replica wordline driver: same as a row's
XMWP rwl RWLB VDDP VDDP sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWN rwl RWLB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMWHOLD rwl HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* k = 4 replica cells holding 0: pass gate and pull-down as in the bitcell
XMRG0 RBL rwl rq0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD0 rq0 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG1 RBL rwl rq1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD1 rq1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG2 RBL rwl rq2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD2 rq2 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG3 RBL rwl rq3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD3 rq3 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 idle cells: pass gates off, storing 1 on the RBL side
XMDG0 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG1 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG2 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG3 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG4 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG5 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG6 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG7 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG8 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG9 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG10 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDG11 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica precharge: as one bitline's
XMPRE RBL PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector: NOR of RBL and HOLD trips near VDD/2
XMDP1 dn1 HOLD VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP2 det RBL dn1 VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN1 det RBL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2 det HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SAE buffer: 16 tails and 64 resets, about 120 fF
XMB1P sen det VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1N sen det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P SAE sen VDDP VDDP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB2N SAE sen VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
