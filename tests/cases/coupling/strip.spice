* Extracted-style strip of three columns
.subckt zam_strip4 BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 VDD VSS
Cw0 BL0 VSS 9.5e-15
Cw1 BLB0 VSS 9.6e-15
Cw2 BL1 VSS 9e-15
Cw3 BLB1 VSS 9e-15
Cw4 BL2 VSS 9.7e-15
Cw5 BLB2 VSS 9.7e-15
Cw6 BLB0 BL1 3e-16
Cw7 BL1 BLB0 1e-16
Cw8 BLB1 BL2 6e-16
Cw9 BL0 BLB0 2e-18
Cw10 BL1 WL0 5e-16
Cw11 BL0 BL1 1e-17
.ends zam_strip4
