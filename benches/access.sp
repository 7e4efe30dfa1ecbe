* Read access time of the macro
.include ../spice/zam_sram16x16.spice
.include stimulus/access.spice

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

* Sense pacing: a breakpoint every 50 ps for 2.8 ns after each read's CLK edge (60, 80, 100,
* 160, 180, 200, 220 and 240 ns). The replica bitline, SAE and the split settle within 0.3 ns, and steps the
* truncation error allows there (75 to 150 ps) moved the split at SAE by a fifth.
vsense sense 0 PWL(
+ 0 0 60n 0 60.05n 0 60.1n 0 60.15n 0 60.2n 0 60.25n 0
+ 60.3n 0 60.35n 0 60.4n 0 60.45n 0 60.5n 0 60.55n 0 60.6n 0 60.65n 0
+ 60.7n 0 60.75n 0 60.8n 0 60.85n 0 60.9n 0 60.95n 0 61n 0 61.05n 0
+ 61.1n 0 61.15n 0 61.2n 0 61.25n 0 61.3n 0 61.35n 0 61.4n 0 61.45n 0
+ 61.5n 0 61.55n 0 61.6n 0 61.65n 0 61.7n 0 61.75n 0 61.8n 0 61.85n 0
+ 61.9n 0 61.95n 0 62n 0 62.05n 0 62.1n 0 62.15n 0 62.2n 0 62.25n 0
+ 62.3n 0 62.35n 0 62.4n 0 62.45n 0 62.5n 0 62.55n 0 62.6n 0 62.65n 0
+ 62.7n 0 62.75n 0 62.8n 0 80n 0 80.05n 0 80.1n 0 80.15n 0 80.2n 0
+ 80.25n 0 80.3n 0 80.35n 0 80.4n 0 80.45n 0 80.5n 0 80.55n 0 80.6n 0
+ 80.65n 0 80.7n 0 80.75n 0 80.8n 0 80.85n 0 80.9n 0 80.95n 0 81n 0
+ 81.05n 0 81.1n 0 81.15n 0 81.2n 0 81.25n 0 81.3n 0 81.35n 0 81.4n 0
+ 81.45n 0 81.5n 0 81.55n 0 81.6n 0 81.65n 0 81.7n 0 81.75n 0 81.8n 0
+ 81.85n 0 81.9n 0 81.95n 0 82n 0 82.05n 0 82.1n 0 82.15n 0 82.2n 0
+ 82.25n 0 82.3n 0 82.35n 0 82.4n 0 82.45n 0 82.5n 0 82.55n 0 82.6n 0
+ 82.65n 0 82.7n 0 82.75n 0 82.8n 0 100n 0 100.05n 0 100.1n 0 100.15n 0
+ 100.2n 0 100.25n 0 100.3n 0 100.35n 0 100.4n 0 100.45n 0 100.5n 0 100.55n 0
+ 100.6n 0 100.65n 0 100.7n 0 100.75n 0 100.8n 0 100.85n 0 100.9n 0 100.95n 0
+ 101n 0 101.05n 0 101.1n 0 101.15n 0 101.2n 0 101.25n 0 101.3n 0 101.35n 0
+ 101.4n 0 101.45n 0 101.5n 0 101.55n 0 101.6n 0 101.65n 0 101.7n 0 101.75n 0
+ 101.8n 0 101.85n 0 101.9n 0 101.95n 0 102n 0 102.05n 0 102.1n 0 102.15n 0
+ 102.2n 0 102.25n 0 102.3n 0 102.35n 0 102.4n 0 102.45n 0 102.5n 0 102.55n 0
+ 102.6n 0 102.65n 0 102.7n 0 102.75n 0 102.8n 0 160n 0 160.05n 0 160.1n 0
+ 160.15n 0 160.2n 0 160.25n 0 160.3n 0 160.35n 0 160.4n 0 160.45n 0 160.5n 0
+ 160.55n 0 160.6n 0 160.65n 0 160.7n 0 160.75n 0 160.8n 0 160.85n 0 160.9n 0
+ 160.95n 0 161n 0 161.05n 0 161.1n 0 161.15n 0 161.2n 0 161.25n 0 161.3n 0
+ 161.35n 0 161.4n 0 161.45n 0 161.5n 0 161.55n 0 161.6n 0 161.65n 0 161.7n 0
+ 161.75n 0 161.8n 0 161.85n 0 161.9n 0 161.95n 0 162n 0 162.05n 0 162.1n 0
+ 162.15n 0 162.2n 0 162.25n 0 162.3n 0 162.35n 0 162.4n 0 162.45n 0 162.5n 0
+ 162.55n 0 162.6n 0 162.65n 0 162.7n 0 162.75n 0 162.8n 0 180n 0 180.05n 0
+ 180.1n 0 180.15n 0 180.2n 0 180.25n 0 180.3n 0 180.35n 0 180.4n 0 180.45n 0
+ 180.5n 0 180.55n 0 180.6n 0 180.65n 0 180.7n 0 180.75n 0 180.8n 0 180.85n 0
+ 180.9n 0 180.95n 0 181n 0 181.05n 0 181.1n 0 181.15n 0 181.2n 0 181.25n 0
+ 181.3n 0 181.35n 0 181.4n 0 181.45n 0 181.5n 0 181.55n 0 181.6n 0 181.65n 0
+ 181.7n 0 181.75n 0 181.8n 0 181.85n 0 181.9n 0 181.95n 0 182n 0 182.05n 0
+ 182.1n 0 182.15n 0 182.2n 0 182.25n 0 182.3n 0 182.35n 0 182.4n 0 182.45n 0
+ 182.5n 0 182.55n 0 182.6n 0 182.65n 0 182.7n 0 182.75n 0 182.8n 0 200n 0
+ 200.05n 0 200.1n 0 200.15n 0 200.2n 0 200.25n 0 200.3n 0 200.35n 0 200.4n 0
+ 200.45n 0 200.5n 0 200.55n 0 200.6n 0 200.65n 0 200.7n 0 200.75n 0 200.8n 0
+ 200.85n 0 200.9n 0 200.95n 0 201n 0 201.05n 0 201.1n 0 201.15n 0 201.2n 0
+ 201.25n 0 201.3n 0 201.35n 0 201.4n 0 201.45n 0 201.5n 0 201.55n 0 201.6n 0
+ 201.65n 0 201.7n 0 201.75n 0 201.8n 0 201.85n 0 201.9n 0 201.95n 0 202n 0
+ 202.05n 0 202.1n 0 202.15n 0 202.2n 0 202.25n 0 202.3n 0 202.35n 0 202.4n 0
+ 202.45n 0 202.5n 0 202.55n 0 202.6n 0 202.65n 0 202.7n 0 202.75n 0 202.8n 0
+ 220n 0 220.05n 0 220.1n 0 220.15n 0 220.2n 0 220.25n 0 220.3n 0 220.35n 0
+ 220.4n 0 220.45n 0 220.5n 0 220.55n 0 220.6n 0 220.65n 0 220.7n 0 220.75n 0
+ 220.8n 0 220.85n 0 220.9n 0 220.95n 0 221n 0 221.05n 0 221.1n 0 221.15n 0
+ 221.2n 0 221.25n 0 221.3n 0 221.35n 0 221.4n 0 221.45n 0 221.5n 0 221.55n 0
+ 221.6n 0 221.65n 0 221.7n 0 221.75n 0 221.8n 0 221.85n 0 221.9n 0 221.95n 0
+ 222n 0 222.05n 0 222.1n 0 222.15n 0 222.2n 0 222.25n 0 222.3n 0 222.35n 0
+ 222.4n 0 222.45n 0 222.5n 0 222.55n 0 222.6n 0 222.65n 0 222.7n 0 222.75n 0
+ 222.8n 0 240n 0 240.05n 0 240.1n 0 240.15n 0 240.2n 0 240.25n 0 240.3n 0
+ 240.35n 0 240.4n 0 240.45n 0 240.5n 0 240.55n 0 240.6n 0 240.65n 0 240.7n 0
+ 240.75n 0 240.8n 0 240.85n 0 240.9n 0 240.95n 0 241n 0 241.05n 0 241.1n 0
+ 241.15n 0 241.2n 0 241.25n 0 241.3n 0 241.35n 0 241.4n 0 241.45n 0 241.5n 0
+ 241.55n 0 241.6n 0 241.65n 0 241.7n 0 241.75n 0 241.8n 0 241.85n 0 241.9n 0
+ 241.95n 0 242n 0 242.05n 0 242.1n 0 242.15n 0 242.2n 0 242.25n 0 242.3n 0
+ 242.35n 0 242.4n 0 242.45n 0 242.5n 0 242.55n 0 242.6n 0 242.65n 0 242.7n 0
+ 242.75n 0 242.8n 0)
rsense sense 0 1meg

* transient from the power-up of VDDP, one spare period after the last cycle
* The largest step is 2 ns. The stimulus paces it near 0.1 ns across each VDDP ramp,
* where longer steps flipped bitcells whose wordline never rose.
.tran 0.1n 280n 0 2n uic
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15) v(clk) v(xdut.sae) v(xdut.xcore.bl15) v(xdut.xcore.blb15) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14)
+ v(xdut.wl15) v(xdut.xcore.rwl) v(xdut.xcore.rbl) v(xdut.xcore.xreplica_det)

.control
set wr_vecnames
run

* Q and CLK for zamsense.access
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(clk)

* SAE, the farthest column, the rows read, the replica wordline and bitline and the detector, for the sense timing
wrdata sense.txt v(xdut.sae) v(xdut.xcore.bl15) v(xdut.xcore.blb15) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14)
+ v(xdut.wl15) v(xdut.xcore.rwl) v(xdut.xcore.rbl) v(xdut.xcore.xreplica_det)
.endc
.end
