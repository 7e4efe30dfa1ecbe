.subckt zam_wdrv D WDEN VSS
Cw0 D WDEN 1e-16
.ends zam_wdrv
