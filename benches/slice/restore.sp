* Precharge and equalize after a write, on the slice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* control through 500 ohm: precharge off at 1 ns, write from 1.5 to 4.5 ns, precharge on at 5 ns
vpchb pchb_src 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
rpchb pchb_src pchb 500
vwden wden_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0)
rwden wden_src wden 500
vsae sae 0 0
vone one 0 {vdd}
rd0 one d0 500
rd1 vss d1 500
rd2 one d2 500
rd3 vss d3 500

xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 d0 d1 d2 d3 q0 q1 q2 q3 qb0 qb1 qb2 qb3 pchb wden sae vdd vss zam_slice4
* Q and QB outputs are open: SAE stays low and nothing is read

* bitlines of 18 fF each, a data bitline's estimate, precharged
cbl0 bl0 0 18f
cbl1 bl1 0 18f
cbl2 bl2 0 18f
cbl3 bl3 0 18f
cblb0 blb0 0 18f
cblb1 blb1 0 18f
cblb2 blb2 0 18f
cblb3 blb3 0 18f
.ic v(bl0)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(blb0)={vdd} v(blb1)={vdd} v(blb2)={vdd} v(blb3)={vdd}

* D = 1 pulls BLB0 low and D = 0 pulls BL1 low; the restore ends when both
* written bitlines are back within 10 mV of VDDP
.save v(pchb) v(wden) v(bl0) v(blb0) v(bl1) v(blb1)
.tran 10p 12n
.meas tran blb0_written find v(blb0) when v(wden)='vdd/2' fall=1
.meas tran bl1_written find v(bl1) when v(wden)='vdd/2' fall=1
.meas tran written_mv param='max(blb0_written, bl1_written) * 1000'
.meas tran tpre when v(pchb)='vdd/2' fall=1
.meas tran tzero when v(blb0)='vdd - 0.01' rise=1 td=5n
.meas tran tone when v(bl1)='vdd - 0.01' rise=1 td=5n
.meas tran restore_ns param='(max(tzero, tone) - tpre) * 1e9'
.end
