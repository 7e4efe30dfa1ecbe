* Read static noise margin of the bitcell

* bitcell in read: wordline on, both bitlines held at vdd
xdut bl blb wl vdd vss zam_bitcell
VDD vdd 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 {vdd}

* One source forces q or qb through a switched series resistance, so that both
* halves of the butterfly come from the same instance and mismatch sample.
.param rforce_q=1m rforce_qb=1T
VFORCE force 0 0
RFORCE_Q force xdut.q {rforce_q}
RFORCE_QB force xdut.qb {rforce_qb}
.dc VFORCE 0 {vdd} 2m

.control
set wr_vecnames

* force q, read qb
run
wrdata butterfly_q.txt v(xdut.q) v(xdut.qb)

* force qb, read q
alterparam rforce_q=1T
alterparam rforce_qb=1m
reset
run
wrdata butterfly_qb.txt v(xdut.q) v(xdut.qb)
.endc
.end
