* Four-column periphery slice
.subckt zam_slice4 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 D0 D1 D2 D3 Q0 Q1 Q2 Q3 QB0 QB1 QB2 QB3 PCHB WDEN SAE VDDP VSS
xpre0 BL0 BLB0 PCHB VDDP zam_precharge
xpre1 BL1 BLB1 PCHB VDDP zam_precharge
xpre2 BL2 BLB2 PCHB VDDP zam_precharge
xpre3 BL3 BLB3 PCHB VDDP zam_precharge
xwd0 BL0 BLB0 WDEN D0 VDDP VSS zam_wdrv
xwd1 BL1 BLB1 WDEN D1 VDDP VSS zam_wdrv
xwd2 BL2 BLB2 WDEN D2 VDDP VSS zam_wdrv
xwd3 BL3 BLB3 WDEN D3 VDDP VSS zam_wdrv
xsa0 BL0 BLB0 SAE Q0 QB0 VDDP VSS zam_sa
xsa1 BL1 BLB1 SAE Q1 QB1 VDDP VSS zam_sa
xsa2 BL2 BLB2 SAE Q2 QB2 VDDP VSS zam_sa
xsa3 BL3 BLB3 SAE Q3 QB3 VDDP VSS zam_sa
.ends
