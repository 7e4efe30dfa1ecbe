* Extracted-style slice of two columns
.subckt zam_slice4 BL0 BL1 BLB0 BLB1 PCHB SAE VSS
Cw0 BL0 xsa0_x1 2e-16
Cw1 BLB0 xsa0_x2 2e-16
Cw2 BL1 xsa1_tail 1e-16
Cw3 BLB1 xsa1_tail 4e-16
Cw4 BL0 PCHB 2.3e-16
Cw5 BLB0 PCHB 2.4e-16
.ends zam_slice4
