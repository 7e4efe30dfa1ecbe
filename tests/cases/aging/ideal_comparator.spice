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
