* Wordline driver
.subckt zam_wldrv WLB WL HOLD VDDP VSS
* driver: 16 cells and the row wire in about 0.2 ns
XMP WL WLB VDDP VDDP sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN WL WLB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* always-on pull-down: wins over the driver while VDDP ramps
XMHOLD WL HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
