* Precharge and equalize
.subckt zam_precharge BL BLB PCHB VDDP
* restores a 0.3 V droop on about 40 fF within 1 ns
XMPL BL PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR BLB PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEQ BL PCHB BLB VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
