* Pattern proof of the macro
.include ../spice/zam_sram16x16.spice
.include stimulus/proof.spice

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

* transient from the power-up of VDDP, one spare period after the last cycle
* The largest step is 2 ns. The stimulus paces it near 0.1 ns across each VDDP ramp,
* where longer steps flipped bitcells whose wordline never rose.
.tran 0.1n 1800n 0 2n uic
* The proof times nothing, so it takes twice the default relative tolerance:
* 18% less CPU time at tt with every bit read back (design notes, "The sign-off
* takes 235 to 246 CPU minutes").
.options reltol=2e-3
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15)

.control
set wr_vecnames
run

* Q for zamsense.bits
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
.endc
.end
