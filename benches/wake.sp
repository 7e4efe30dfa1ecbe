* Wake from power-down of the macro
.include ../spice/zam_sram16x16.spice
.include stimulus/wake.spice

* macro and supplies
xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd vdd vss zam_sram16x16
VDD vdd 0 {vdd}
VSS vss 0 0

* output loads
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

* The stimulus preloads the checkerboard by .ic on the bitcells.

* header at its power-down levels, since uic starts every other node at 0
.ic v(xdut.xheader.pdb)=0 v(xdut.xheader.pdon)={vdd} v(xdut.xheader.gate)={vdd} v(xdut.hold)={vdd} v(xdut.holdb)=0

* control preset to a write in flight: CE and WE latches set, access enabled, wordline and write enables high
.ic v(xdut.xctrl.xlce.mb)=0 v(xdut.xctrl.ce_latched)={vdd} v(xdut.xctrl.xlwe.mb)=0 v(xdut.xctrl.we_latched)={vdd}
.ic v(xdut.xctrl.ready)={vdd} v(xdut.actb)=0 v(xdut.xctrl.act)={vdd}
.ic v(xdut.xrowdec.wlen0)={vdd} v(xdut.wden)={vdd}

* transient from power-down levels, one spare period after the last cycle
* The largest step is 2 ns. The stimulus paces it near 0.1 ns across each VDDP ramp,
* where longer steps flipped bitcells whose wordline never rose.
.tran 0.1n 140n 0 2n uic
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15) v(pd) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6)
+ v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13)
+ v(xdut.wl14) v(xdut.wl15) v(xdut.xcore.rwl) v(xdut.sae) v(xdut.wden) v(xdut.vddp) v(xdut.hold)
+ v(xdut.xcore.bl15) v(xdut.xcore.blb15)

.control
set wr_vecnames
run

* Q, PD, the wordlines, SAE and WDEN for zamsense.wake
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(pd)
wrdata wordlines.txt v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5)
+ v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.xcore.rwl) v(xdut.sae) v(xdut.wden)

* PD, VDDP, HOLD and the farthest column's bitlines, for the settling after the wake and the wake-up plot
wrdata settle.txt v(pd) v(xdut.vddp) v(xdut.hold) v(xdut.xcore.bl15) v(xdut.xcore.blb15)
.endc
.end
