* Ideal comparators and stand-in cells for the offset search tests
* zam_sa decides 1 (outn low, Q high) when BL - BLB exceeds +7 mV, and
* zam_sa_minus when it exceeds -7 mV; zam_sa_far when it exceeds +400 mV,
* outside the search range. The transitions are 1 uV wide.

.subckt zam_sa BL BLB SAE Q QB VDDP VSS
Benable enable VSS V = 0.5 * (1 + tanh(50 * (V(SAE) - V(VDDP) / 2)))
Bdecide decide VSS V = 0.5 * (1 + tanh((V(BL) - V(BLB) - 7m) / 1u))
Boutn outn VSS V = V(VDDP) * (1 - V(enable) * V(decide))
Boutp outp VSS V = V(VDDP) * (1 - V(enable) * (1 - V(decide)))
BQ Q VSS V = V(VDDP) - V(outn)
BQB QB VSS V = V(VDDP) - V(outp)
CBL BL VSS 2f
CBLB BLB VSS 2f
.ends

.subckt zam_sa_minus BL BLB SAE Q QB VDDP VSS
Benable enable VSS V = 0.5 * (1 + tanh(50 * (V(SAE) - V(VDDP) / 2)))
Bdecide decide VSS V = 0.5 * (1 + tanh((V(BL) - V(BLB) + 7m) / 1u))
Boutn outn VSS V = V(VDDP) * (1 - V(enable) * V(decide))
Boutp outp VSS V = V(VDDP) * (1 - V(enable) * (1 - V(decide)))
BQ Q VSS V = V(VDDP) - V(outn)
BQB QB VSS V = V(VDDP) - V(outp)
CBL BL VSS 2f
CBLB BLB VSS 2f
.ends

.subckt zam_sa_far BL BLB SAE Q QB VDDP VSS
Benable enable VSS V = 0.5 * (1 + tanh(50 * (V(SAE) - V(VDDP) / 2)))
Bdecide decide VSS V = 0.5 * (1 + tanh((V(BL) - V(BLB) - 400m) / 1u))
Boutn outn VSS V = V(VDDP) * (1 - V(enable) * V(decide))
Boutp outp VSS V = V(VDDP) * (1 - V(enable) * (1 - V(decide)))
BQ Q VSS V = V(VDDP) - V(outn)
BQB QB VSS V = V(VDDP) - V(outp)
CBL BL VSS 2f
CBLB BLB VSS 2f
.ends

* precharge held off in the offset search: only its capacitance
.subckt zam_precharge BL BLB PCHB VDDP
CBL BL 0 1f
CBLB BLB 0 1f
RPCHB PCHB VDDP 1meg
.ends

* bitcell with its data nodes and no transistors
.subckt zam_bitcell BL BLB WL VDD VSS
CBL BL VSS 0.2f
CBLB BLB VSS 0.2f
RQ q VSS 1g
RQB qb VSS 1g
RWL WL VSS 1g
RVDD VDD VSS 1g
.ends

* strip with the data nodes of its column 3 and no transistors, as the cells' 16 rows
.subckt zam_strip4 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS
CBL BL3 VSS 3.2f
CBLB BLB3 VSS 3.2f
RQ0 xr0c3_q VSS 1g
RQB0 xr0c3_qb VSS 1g
RQ1 xr1c3_q VSS 1g
RQB1 xr1c3_qb VSS 1g
RQ2 xr2c3_q VSS 1g
RQB2 xr2c3_qb VSS 1g
RQ3 xr3c3_q VSS 1g
RQB3 xr3c3_qb VSS 1g
RQ4 xr4c3_q VSS 1g
RQB4 xr4c3_qb VSS 1g
RQ5 xr5c3_q VSS 1g
RQB5 xr5c3_qb VSS 1g
RQ6 xr6c3_q VSS 1g
RQB6 xr6c3_qb VSS 1g
RQ7 xr7c3_q VSS 1g
RQB7 xr7c3_qb VSS 1g
RQ8 xr8c3_q VSS 1g
RQB8 xr8c3_qb VSS 1g
RQ9 xr9c3_q VSS 1g
RQB9 xr9c3_qb VSS 1g
RQ10 xr10c3_q VSS 1g
RQB10 xr10c3_qb VSS 1g
RQ11 xr11c3_q VSS 1g
RQB11 xr11c3_qb VSS 1g
RQ12 xr12c3_q VSS 1g
RQB12 xr12c3_qb VSS 1g
RQ13 xr13c3_q VSS 1g
RQB13 xr13c3_qb VSS 1g
RQ14 xr14c3_q VSS 1g
RQB14 xr14c3_qb VSS 1g
RQ15 xr15c3_q VSS 1g
RQB15 xr15c3_qb VSS 1g
.ends
