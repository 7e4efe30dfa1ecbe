* Core of the macro: replica, array strips and slices, as drawn
* The drawn core (layout/zam_core.tcl) abuts these cells. The replica column
* and its periphery stand left of column 0, four strips of four columns sit
* on four slices, and the replica wordline runs through every strip's dummy row.
.include zam_strip4.spice
.include zam_replica_column.spice
.include zam_slice4.spice

.subckt zam_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWLB RPCHB PCHB WDEN SAE DONE HOLD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 VDD VDDP VSS

* replica periphery and column
xreplica RWLB RPCHB HOLD SAE DONE rbl rblb rwl VDDP VSS zam_replica
xcolumn WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 rwl rbl rblb VDD VSS zam_replica_column

* array strips
xstrip0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 rwl VDD VSS zam_strip4
xstrip1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 rwl VDD VSS zam_strip4
xstrip2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 rwl VDD VSS zam_strip4
xstrip3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 rwl VDD VSS zam_strip4

* periphery slices
xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 D0 D1 D2 D3 Q0 Q1 Q2 Q3 QB0 QB1 QB2 QB3 PCHB WDEN SAE VDDP VSS zam_slice4
xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 D4 D5 D6 D7 Q4 Q5 Q6 Q7 QB4 QB5 QB6 QB7 PCHB WDEN SAE VDDP VSS zam_slice4
xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 D8 D9 D10 D11 Q8 Q9 Q10 Q11 QB8 QB9 QB10 QB11 PCHB WDEN SAE VDDP VSS zam_slice4
xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 D12 D13 D14 D15 Q12 Q13 Q14 Q15 QB12 QB13 QB14 QB15 PCHB WDEN SAE VDDP VSS zam_slice4
.ends
