* Replica and data bitline capacitance, extracted

* The replica bitline (replica column on the dummy slice column) and a data
* bitline (column 3 of a strip on column 3 of a slice) are each driven from
* VDD down by 0.1 V, then on down to VDD/2, while every other line stays at
* its read level: precharge off, write drivers off, SAE low (the data
* slice's) or driven by the replica periphery, wordlines low, the other
* bitlines held at VDD. Each line's capacitance is the charge it gives up
* over a step divided by the step.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* the two lines under test, and their ramps
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-0.1} 2n {vdd-0.1} 3n {vdd/2})
vbl bl3 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-0.1} 2n {vdd-0.1} 3n {vdd/2})

* replica bitline: precharge off, HOLD low, replica wordline held low
xrep rwlb vdd vss sae done rbl vdd rwl vdd vss zam_replica
vrwlb rwlb 0 {vdd}
xcolumn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl rbl vdd vdd vss zam_replica_column

* data bitline: the strip's wordlines low, the slice idle
xstrip vdd vdd vdd bl3 vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss zam_strip4
xslice vdd vdd vdd bl3 vdd vdd vdd vdd vss vss vss vss q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss vss vdd vss zam_slice4

.save i(vrbl) i(vbl) v(rbl) v(bl3)
.tran 2p 3.2n
.meas tran qrbl_split integ i(vrbl) from=1n to=2n
.meas tran qbl_split integ i(vbl) from=1n to=2n
.meas tran qrbl_swing integ i(vrbl) from=1n to=3.1n
.meas tran qbl_swing integ i(vbl) from=1n to=3.1n
.meas tran rbl_split_ff param='abs(qrbl_split) / 0.1 * 1e15'
.meas tran bl_split_ff param='abs(qbl_split) / 0.1 * 1e15'
.meas tran rbl_cap_ff param='abs(qrbl_swing) / (vdd / 2) * 1e15'
.meas tran bl_cap_ff param='abs(qbl_swing) / (vdd / 2) * 1e15'
.meas tran split_ratio param='rbl_split_ff / bl_split_ff'
.meas tran cap_ratio param='rbl_cap_ff / bl_cap_ff'
.end
