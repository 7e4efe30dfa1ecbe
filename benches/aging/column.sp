* Bitcell column for the aging benches
* Column 15 of the macro: the last column of the drawn strip, with its three
* neighbours' bitlines held at the precharged level. Row 0 sits next to the
* sense amplifier and row 15 at the far end. Rows 14 and 15 have their
* wordlines as ports; the others and the dummy row are held off. The strip's
* extraction carries the bitline wiring.
.subckt zam_aging_column BL BLB WL14 WL15 VDD VSS
xstrip VDD VDD VDD BL VDD VDD VDD BLB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WL14 WL15 VSS VDD VSS zam_strip4
.ends
