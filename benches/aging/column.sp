* Bitcell column for the aging benches
* Row 0 sits next to the sense amplifier and row 15 at the far end. Rows 14
* and 15 have their wordlines as ports; the others are held off. The bitline
* wire is the array's estimate, 6 fF for about 40 um of metal: 0.3 fF and
* 2 ohm at each row, and 1.2 fF (CSABL, CSABLB) from row 0 to the sense
* amplifier.
.subckt zam_aging_column BL BLB WL14 WL15 VDD VSS
* wire to the sense amplifier
CSABL BL VSS 1.2f
CSABLB BLB VSS 1.2f
* row 0
RBL0 BL bl0 2
RBLB0 BLB blb0 2
CBL0 bl0 VSS 0.3f
CBLB0 blb0 VSS 0.3f
XR0 bl0 blb0 VSS VDD VSS zam_bitcell
* row 1
RBL1 bl0 bl1 2
RBLB1 blb0 blb1 2
CBL1 bl1 VSS 0.3f
CBLB1 blb1 VSS 0.3f
XR1 bl1 blb1 VSS VDD VSS zam_bitcell
* row 2
RBL2 bl1 bl2 2
RBLB2 blb1 blb2 2
CBL2 bl2 VSS 0.3f
CBLB2 blb2 VSS 0.3f
XR2 bl2 blb2 VSS VDD VSS zam_bitcell
* row 3
RBL3 bl2 bl3 2
RBLB3 blb2 blb3 2
CBL3 bl3 VSS 0.3f
CBLB3 blb3 VSS 0.3f
XR3 bl3 blb3 VSS VDD VSS zam_bitcell
* row 4
RBL4 bl3 bl4 2
RBLB4 blb3 blb4 2
CBL4 bl4 VSS 0.3f
CBLB4 blb4 VSS 0.3f
XR4 bl4 blb4 VSS VDD VSS zam_bitcell
* row 5
RBL5 bl4 bl5 2
RBLB5 blb4 blb5 2
CBL5 bl5 VSS 0.3f
CBLB5 blb5 VSS 0.3f
XR5 bl5 blb5 VSS VDD VSS zam_bitcell
* row 6
RBL6 bl5 bl6 2
RBLB6 blb5 blb6 2
CBL6 bl6 VSS 0.3f
CBLB6 blb6 VSS 0.3f
XR6 bl6 blb6 VSS VDD VSS zam_bitcell
* row 7
RBL7 bl6 bl7 2
RBLB7 blb6 blb7 2
CBL7 bl7 VSS 0.3f
CBLB7 blb7 VSS 0.3f
XR7 bl7 blb7 VSS VDD VSS zam_bitcell
* row 8
RBL8 bl7 bl8 2
RBLB8 blb7 blb8 2
CBL8 bl8 VSS 0.3f
CBLB8 blb8 VSS 0.3f
XR8 bl8 blb8 VSS VDD VSS zam_bitcell
* row 9
RBL9 bl8 bl9 2
RBLB9 blb8 blb9 2
CBL9 bl9 VSS 0.3f
CBLB9 blb9 VSS 0.3f
XR9 bl9 blb9 VSS VDD VSS zam_bitcell
* row 10
RBL10 bl9 bl10 2
RBLB10 blb9 blb10 2
CBL10 bl10 VSS 0.3f
CBLB10 blb10 VSS 0.3f
XR10 bl10 blb10 VSS VDD VSS zam_bitcell
* row 11
RBL11 bl10 bl11 2
RBLB11 blb10 blb11 2
CBL11 bl11 VSS 0.3f
CBLB11 blb11 VSS 0.3f
XR11 bl11 blb11 VSS VDD VSS zam_bitcell
* row 12
RBL12 bl11 bl12 2
RBLB12 blb11 blb12 2
CBL12 bl12 VSS 0.3f
CBLB12 blb12 VSS 0.3f
XR12 bl12 blb12 VSS VDD VSS zam_bitcell
* row 13
RBL13 bl12 bl13 2
RBLB13 blb12 blb13 2
CBL13 bl13 VSS 0.3f
CBLB13 blb13 VSS 0.3f
XR13 bl13 blb13 VSS VDD VSS zam_bitcell
* row 14
RBL14 bl13 bl14 2
RBLB14 blb13 blb14 2
CBL14 bl14 VSS 0.3f
CBLB14 blb14 VSS 0.3f
XR14 bl14 blb14 WL14 VDD VSS zam_bitcell
* row 15
RBL15 bl14 bl15 2
RBLB15 blb14 blb15 2
CBL15 bl15 VSS 0.3f
CBLB15 blb15 VSS 0.3f
XR15 bl15 blb15 WL15 VDD VSS zam_bitcell
.ends
