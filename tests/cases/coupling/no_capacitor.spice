* No capacitor cards
.subckt zam_sa BL BLB SAE Q QB VDDP VSS
X0 x1 BL tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3
.ends zam_sa
