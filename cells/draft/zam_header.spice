* Periphery header
.subckt zam_header PD VDDP HOLD HOLDB VDD VSS
* PD buffer on VDD
XMI1P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P pdon pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N pdon pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* header gate: fast turn-off, soft start through a weak pull-down
XMGP gate pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN gate pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* header: L=0.25 leaks 1e5 times less than 0.15 at ff and 85 C; 96 um for the drive of 60 um at 0.15
XMHDR VDDP gate VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.25 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.88
* VDDP discharge in power-down
XMDIS VDDP pdon VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VDDP sense: a PMOS on VDDP against a weak NMOS
XMSP sense VSS VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN sense VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter on VDD, skewed to trip high
XMBP bad sense VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN bad sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HOLDB = NOR(PD, bad)
XMHP1 hn1 PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP2 HOLDB bad hn1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN1 HOLDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN2 HOLDB bad VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HOLD: 34 pull-down and clamp gates
XMHOP HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHON HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VDDP decoupling, 1.6 pF
XCD1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCD2 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
