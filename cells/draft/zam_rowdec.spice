* Row decoder
.subckt zam_rowdec A0 A1 A2 A3 WLEN WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDDP VSS
* address complements
xi0 A0 a0b VDDP VSS zam_inv
xi1 A1 a1b VDDP VSS zam_inv
xi2 A2 a2b VDDP VSS zam_inv
xi3 A3 a3b VDDP VSS zam_inv
* low predecoder, gated by WLEN
xpa0 a1b a0b WLEN pab0 VDDP VSS zam_nand3
xpa1 a1b A0 WLEN pab1 VDDP VSS zam_nand3
xpa2 A1 a0b WLEN pab2 VDDP VSS zam_nand3
xpa3 A1 A0 WLEN pab3 VDDP VSS zam_nand3
xqa0 pab0 pa0 VDDP VSS zam_inv
xqa1 pab1 pa1 VDDP VSS zam_inv
xqa2 pab2 pa2 VDDP VSS zam_inv
xqa3 pab3 pa3 VDDP VSS zam_inv
* high predecoder
xpb0 a3b a2b pbb0 VDDP VSS zam_nand2
xpb1 a3b A2 pbb1 VDDP VSS zam_nand2
xpb2 A3 a2b pbb2 VDDP VSS zam_nand2
xpb3 A3 A2 pbb3 VDDP VSS zam_nand2
xqb0 pbb0 pb0 VDDP VSS zam_inv
xqb1 pbb1 pb1 VDDP VSS zam_inv
xqb2 pbb2 pb2 VDDP VSS zam_inv
xqb3 pbb3 pb3 VDDP VSS zam_inv
* row gates
xr0 pa0 pb0 WLB0 VDDP VSS zam_nand2
xr1 pa1 pb0 WLB1 VDDP VSS zam_nand2
xr2 pa2 pb0 WLB2 VDDP VSS zam_nand2
xr3 pa3 pb0 WLB3 VDDP VSS zam_nand2
xr4 pa0 pb1 WLB4 VDDP VSS zam_nand2
xr5 pa1 pb1 WLB5 VDDP VSS zam_nand2
xr6 pa2 pb1 WLB6 VDDP VSS zam_nand2
xr7 pa3 pb1 WLB7 VDDP VSS zam_nand2
xr8 pa0 pb2 WLB8 VDDP VSS zam_nand2
xr9 pa1 pb2 WLB9 VDDP VSS zam_nand2
xr10 pa2 pb2 WLB10 VDDP VSS zam_nand2
xr11 pa3 pb2 WLB11 VDDP VSS zam_nand2
xr12 pa0 pb3 WLB12 VDDP VSS zam_nand2
xr13 pa1 pb3 WLB13 VDDP VSS zam_nand2
xr14 pa2 pb3 WLB14 VDDP VSS zam_nand2
xr15 pa3 pb3 WLB15 VDDP VSS zam_nand2
.ends

* Decoder inverter
.subckt zam_inv A Y VDDP VSS
* fanout of four row gates
XMP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* Decoder NAND2
.subckt zam_nand2 A B Y VDDP VSS
* series NMOS doubled to match the inverter
XMPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Decoder NAND3
.subckt zam_nand3 A B C Y VDDP VSS
* series NMOS tripled to match the inverter
XMPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
