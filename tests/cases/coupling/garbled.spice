.subckt zam_sa BL BLB SAE Q QB VDDP VSS
Cw0 BL SAE 1.5e-16
Cw1 BLB SAE many
.ends zam_sa
