* Output driver and clamp
.subckt zam_dout DATAB Q HOLD VDDP VSS
* NOR of DATAB and HOLD: 10 fF in about 0.2 ns
XMPH n1 HOLD VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD Q DATAB n1 VDDP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND Q DATAB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on clamp: holds Q low with VDDP off
XMCLAMP Q HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
