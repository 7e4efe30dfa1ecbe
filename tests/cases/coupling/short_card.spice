.subckt zam_sa BL BLB SAE Q QB VDDP VSS
Cw0 BL SAE
.ends zam_sa
