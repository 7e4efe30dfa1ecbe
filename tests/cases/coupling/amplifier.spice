* Extracted-style amplifier with known couplings
.subckt zam_sa BL BLB SAE Q QB VDDP VSS
X0 x1 BL tail VSS sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.3
X1 x2 BLB tail VSS sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.3
Cw0 BL SAE 1.5e-16
Cw1 SAE BLB 0.3f
Cw2 BL x1 4e-16
Cw3 BLB x2 1e-16
Cw4 BL x1 1e-16
Cw5 BL outn 200a
Cw6 BLB outp 2.1e-16
Cw7 BL VSS 1e-15
Cw8 BLB BLB 5e-16
.ends zam_sa
