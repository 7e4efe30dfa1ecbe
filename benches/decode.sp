* Decode across every address bit
* The access bench's deck on the reads of benches/sequences/decode.seq,
* with every wordline saved.
.include ../spice/zam_sram16x16.spice
.include stimulus/decode.spice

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

* Pacing: a breakpoint every 50 ps for 2.8 ns after each access edge (20 to 220 ns),
* as the access deck paces its reads, and for 1 ns after each falling edge, where
* the latches open onto the next address
vsense sense 0 PWL(
+ 0 0 20n 0 20.05n 0 20.1n 0 20.15n 0 20.2n 0 20.25n 0 20.3n 0
+ 20.35n 0 20.4n 0 20.45n 0 20.5n 0 20.55n 0 20.6n 0 20.65n 0 20.7n 0
+ 20.75n 0 20.8n 0 20.85n 0 20.9n 0 20.95n 0 21n 0 21.05n 0 21.1n 0
+ 21.15n 0 21.2n 0 21.25n 0 21.3n 0 21.35n 0 21.4n 0 21.45n 0 21.5n 0
+ 21.55n 0 21.6n 0 21.65n 0 21.7n 0 21.75n 0 21.8n 0 21.85n 0 21.9n 0
+ 21.95n 0 22n 0 22.05n 0 22.1n 0 22.15n 0 22.2n 0 22.25n 0 22.3n 0
+ 22.35n 0 22.4n 0 22.45n 0 22.5n 0 22.55n 0 22.6n 0 22.65n 0 22.7n 0
+ 22.75n 0 22.8n 0 30n 0 30.05n 0 30.1n 0 30.15n 0 30.2n 0 30.25n 0
+ 30.3n 0 30.35n 0 30.4n 0 30.45n 0 30.5n 0 30.55n 0 30.6n 0 30.65n 0
+ 30.7n 0 30.75n 0 30.8n 0 30.85n 0 30.9n 0 30.95n 0 31n 0 40n 0
+ 40.05n 0 40.1n 0 40.15n 0 40.2n 0 40.25n 0 40.3n 0 40.35n 0 40.4n 0
+ 40.45n 0 40.5n 0 40.55n 0 40.6n 0 40.65n 0 40.7n 0 40.75n 0 40.8n 0
+ 40.85n 0 40.9n 0 40.95n 0 41n 0 41.05n 0 41.1n 0 41.15n 0 41.2n 0
+ 41.25n 0 41.3n 0 41.35n 0 41.4n 0 41.45n 0 41.5n 0 41.55n 0 41.6n 0
+ 41.65n 0 41.7n 0 41.75n 0 41.8n 0 41.85n 0 41.9n 0 41.95n 0 42n 0
+ 42.05n 0 42.1n 0 42.15n 0 42.2n 0 42.25n 0 42.3n 0 42.35n 0 42.4n 0
+ 42.45n 0 42.5n 0 42.55n 0 42.6n 0 42.65n 0 42.7n 0 42.75n 0 42.8n 0
+ 50n 0 50.05n 0 50.1n 0 50.15n 0 50.2n 0 50.25n 0 50.3n 0 50.35n 0
+ 50.4n 0 50.45n 0 50.5n 0 50.55n 0 50.6n 0 50.65n 0 50.7n 0 50.75n 0
+ 50.8n 0 50.85n 0 50.9n 0 50.95n 0 51n 0 60n 0 60.05n 0 60.1n 0
+ 60.15n 0 60.2n 0 60.25n 0 60.3n 0 60.35n 0 60.4n 0 60.45n 0 60.5n 0
+ 60.55n 0 60.6n 0 60.65n 0 60.7n 0 60.75n 0 60.8n 0 60.85n 0 60.9n 0
+ 60.95n 0 61n 0 61.05n 0 61.1n 0 61.15n 0 61.2n 0 61.25n 0 61.3n 0
+ 61.35n 0 61.4n 0 61.45n 0 61.5n 0 61.55n 0 61.6n 0 61.65n 0 61.7n 0
+ 61.75n 0 61.8n 0 61.85n 0 61.9n 0 61.95n 0 62n 0 62.05n 0 62.1n 0
+ 62.15n 0 62.2n 0 62.25n 0 62.3n 0 62.35n 0 62.4n 0 62.45n 0 62.5n 0
+ 62.55n 0 62.6n 0 62.65n 0 62.7n 0 62.75n 0 62.8n 0 70n 0 70.05n 0
+ 70.1n 0 70.15n 0 70.2n 0 70.25n 0 70.3n 0 70.35n 0 70.4n 0 70.45n 0
+ 70.5n 0 70.55n 0 70.6n 0 70.65n 0 70.7n 0 70.75n 0 70.8n 0 70.85n 0
+ 70.9n 0 70.95n 0 71n 0 80n 0 80.05n 0 80.1n 0 80.15n 0 80.2n 0
+ 80.25n 0 80.3n 0 80.35n 0 80.4n 0 80.45n 0 80.5n 0 80.55n 0 80.6n 0
+ 80.65n 0 80.7n 0 80.75n 0 80.8n 0 80.85n 0 80.9n 0 80.95n 0 81n 0
+ 81.05n 0 81.1n 0 81.15n 0 81.2n 0 81.25n 0 81.3n 0 81.35n 0 81.4n 0
+ 81.45n 0 81.5n 0 81.55n 0 81.6n 0 81.65n 0 81.7n 0 81.75n 0 81.8n 0
+ 81.85n 0 81.9n 0 81.95n 0 82n 0 82.05n 0 82.1n 0 82.15n 0 82.2n 0
+ 82.25n 0 82.3n 0 82.35n 0 82.4n 0 82.45n 0 82.5n 0 82.55n 0 82.6n 0
+ 82.65n 0 82.7n 0 82.75n 0 82.8n 0 90n 0 90.05n 0 90.1n 0 90.15n 0
+ 90.2n 0 90.25n 0 90.3n 0 90.35n 0 90.4n 0 90.45n 0 90.5n 0 90.55n 0
+ 90.6n 0 90.65n 0 90.7n 0 90.75n 0 90.8n 0 90.85n 0 90.9n 0 90.95n 0
+ 91n 0 100n 0 100.05n 0 100.1n 0 100.15n 0 100.2n 0 100.25n 0 100.3n 0
+ 100.35n 0 100.4n 0 100.45n 0 100.5n 0 100.55n 0 100.6n 0 100.65n 0 100.7n 0
+ 100.75n 0 100.8n 0 100.85n 0 100.9n 0 100.95n 0 101n 0 101.05n 0 101.1n 0
+ 101.15n 0 101.2n 0 101.25n 0 101.3n 0 101.35n 0 101.4n 0 101.45n 0 101.5n 0
+ 101.55n 0 101.6n 0 101.65n 0 101.7n 0 101.75n 0 101.8n 0 101.85n 0 101.9n 0
+ 101.95n 0 102n 0 102.05n 0 102.1n 0 102.15n 0 102.2n 0 102.25n 0 102.3n 0
+ 102.35n 0 102.4n 0 102.45n 0 102.5n 0 102.55n 0 102.6n 0 102.65n 0 102.7n 0
+ 102.75n 0 102.8n 0 110n 0 110.05n 0 110.1n 0 110.15n 0 110.2n 0 110.25n 0
+ 110.3n 0 110.35n 0 110.4n 0 110.45n 0 110.5n 0 110.55n 0 110.6n 0 110.65n 0
+ 110.7n 0 110.75n 0 110.8n 0 110.85n 0 110.9n 0 110.95n 0 111n 0 120n 0
+ 120.05n 0 120.1n 0 120.15n 0 120.2n 0 120.25n 0 120.3n 0 120.35n 0 120.4n 0
+ 120.45n 0 120.5n 0 120.55n 0 120.6n 0 120.65n 0 120.7n 0 120.75n 0 120.8n 0
+ 120.85n 0 120.9n 0 120.95n 0 121n 0 121.05n 0 121.1n 0 121.15n 0 121.2n 0
+ 121.25n 0 121.3n 0 121.35n 0 121.4n 0 121.45n 0 121.5n 0 121.55n 0 121.6n 0
+ 121.65n 0 121.7n 0 121.75n 0 121.8n 0 121.85n 0 121.9n 0 121.95n 0 122n 0
+ 122.05n 0 122.1n 0 122.15n 0 122.2n 0 122.25n 0 122.3n 0 122.35n 0 122.4n 0
+ 122.45n 0 122.5n 0 122.55n 0 122.6n 0 122.65n 0 122.7n 0 122.75n 0 122.8n 0
+ 130n 0 130.05n 0 130.1n 0 130.15n 0 130.2n 0 130.25n 0 130.3n 0 130.35n 0
+ 130.4n 0 130.45n 0 130.5n 0 130.55n 0 130.6n 0 130.65n 0 130.7n 0 130.75n 0
+ 130.8n 0 130.85n 0 130.9n 0 130.95n 0 131n 0 140n 0 140.05n 0 140.1n 0
+ 140.15n 0 140.2n 0 140.25n 0 140.3n 0 140.35n 0 140.4n 0 140.45n 0 140.5n 0
+ 140.55n 0 140.6n 0 140.65n 0 140.7n 0 140.75n 0 140.8n 0 140.85n 0 140.9n 0
+ 140.95n 0 141n 0 141.05n 0 141.1n 0 141.15n 0 141.2n 0 141.25n 0 141.3n 0
+ 141.35n 0 141.4n 0 141.45n 0 141.5n 0 141.55n 0 141.6n 0 141.65n 0 141.7n 0
+ 141.75n 0 141.8n 0 141.85n 0 141.9n 0 141.95n 0 142n 0 142.05n 0 142.1n 0
+ 142.15n 0 142.2n 0 142.25n 0 142.3n 0 142.35n 0 142.4n 0 142.45n 0 142.5n 0
+ 142.55n 0 142.6n 0 142.65n 0 142.7n 0 142.75n 0 142.8n 0 150n 0 150.05n 0
+ 150.1n 0 150.15n 0 150.2n 0 150.25n 0 150.3n 0 150.35n 0 150.4n 0 150.45n 0
+ 150.5n 0 150.55n 0 150.6n 0 150.65n 0 150.7n 0 150.75n 0 150.8n 0 150.85n 0
+ 150.9n 0 150.95n 0 151n 0 160n 0 160.05n 0 160.1n 0 160.15n 0 160.2n 0
+ 160.25n 0 160.3n 0 160.35n 0 160.4n 0 160.45n 0 160.5n 0 160.55n 0 160.6n 0
+ 160.65n 0 160.7n 0 160.75n 0 160.8n 0 160.85n 0 160.9n 0 160.95n 0 161n 0
+ 161.05n 0 161.1n 0 161.15n 0 161.2n 0 161.25n 0 161.3n 0 161.35n 0 161.4n 0
+ 161.45n 0 161.5n 0 161.55n 0 161.6n 0 161.65n 0 161.7n 0 161.75n 0 161.8n 0
+ 161.85n 0 161.9n 0 161.95n 0 162n 0 162.05n 0 162.1n 0 162.15n 0 162.2n 0
+ 162.25n 0 162.3n 0 162.35n 0 162.4n 0 162.45n 0 162.5n 0 162.55n 0 162.6n 0
+ 162.65n 0 162.7n 0 162.75n 0 162.8n 0 170n 0 170.05n 0 170.1n 0 170.15n 0
+ 170.2n 0 170.25n 0 170.3n 0 170.35n 0 170.4n 0 170.45n 0 170.5n 0 170.55n 0
+ 170.6n 0 170.65n 0 170.7n 0 170.75n 0 170.8n 0 170.85n 0 170.9n 0 170.95n 0
+ 171n 0 180n 0 180.05n 0 180.1n 0 180.15n 0 180.2n 0 180.25n 0 180.3n 0
+ 180.35n 0 180.4n 0 180.45n 0 180.5n 0 180.55n 0 180.6n 0 180.65n 0 180.7n 0
+ 180.75n 0 180.8n 0 180.85n 0 180.9n 0 180.95n 0 181n 0 181.05n 0 181.1n 0
+ 181.15n 0 181.2n 0 181.25n 0 181.3n 0 181.35n 0 181.4n 0 181.45n 0 181.5n 0
+ 181.55n 0 181.6n 0 181.65n 0 181.7n 0 181.75n 0 181.8n 0 181.85n 0 181.9n 0
+ 181.95n 0 182n 0 182.05n 0 182.1n 0 182.15n 0 182.2n 0 182.25n 0 182.3n 0
+ 182.35n 0 182.4n 0 182.45n 0 182.5n 0 182.55n 0 182.6n 0 182.65n 0 182.7n 0
+ 182.75n 0 182.8n 0 190n 0 190.05n 0 190.1n 0 190.15n 0 190.2n 0 190.25n 0
+ 190.3n 0 190.35n 0 190.4n 0 190.45n 0 190.5n 0 190.55n 0 190.6n 0 190.65n 0
+ 190.7n 0 190.75n 0 190.8n 0 190.85n 0 190.9n 0 190.95n 0 191n 0 200n 0
+ 200.05n 0 200.1n 0 200.15n 0 200.2n 0 200.25n 0 200.3n 0 200.35n 0 200.4n 0
+ 200.45n 0 200.5n 0 200.55n 0 200.6n 0 200.65n 0 200.7n 0 200.75n 0 200.8n 0
+ 200.85n 0 200.9n 0 200.95n 0 201n 0 201.05n 0 201.1n 0 201.15n 0 201.2n 0
+ 201.25n 0 201.3n 0 201.35n 0 201.4n 0 201.45n 0 201.5n 0 201.55n 0 201.6n 0
+ 201.65n 0 201.7n 0 201.75n 0 201.8n 0 201.85n 0 201.9n 0 201.95n 0 202n 0
+ 202.05n 0 202.1n 0 202.15n 0 202.2n 0 202.25n 0 202.3n 0 202.35n 0 202.4n 0
+ 202.45n 0 202.5n 0 202.55n 0 202.6n 0 202.65n 0 202.7n 0 202.75n 0 202.8n 0
+ 210n 0 210.05n 0 210.1n 0 210.15n 0 210.2n 0 210.25n 0 210.3n 0 210.35n 0
+ 210.4n 0 210.45n 0 210.5n 0 210.55n 0 210.6n 0 210.65n 0 210.7n 0 210.75n 0
+ 210.8n 0 210.85n 0 210.9n 0 210.95n 0 211n 0 220n 0 220.05n 0 220.1n 0
+ 220.15n 0 220.2n 0 220.25n 0 220.3n 0 220.35n 0 220.4n 0 220.45n 0 220.5n 0
+ 220.55n 0 220.6n 0 220.65n 0 220.7n 0 220.75n 0 220.8n 0 220.85n 0 220.9n 0
+ 220.95n 0 221n 0 221.05n 0 221.1n 0 221.15n 0 221.2n 0 221.25n 0 221.3n 0
+ 221.35n 0 221.4n 0 221.45n 0 221.5n 0 221.55n 0 221.6n 0 221.65n 0 221.7n 0
+ 221.75n 0 221.8n 0 221.85n 0 221.9n 0 221.95n 0 222n 0 222.05n 0 222.1n 0
+ 222.15n 0 222.2n 0 222.25n 0 222.3n 0 222.35n 0 222.4n 0 222.45n 0 222.5n 0
+ 222.55n 0 222.6n 0 222.65n 0 222.7n 0 222.75n 0 222.8n 0 230n 0 230.05n 0
+ 230.1n 0 230.15n 0 230.2n 0 230.25n 0 230.3n 0 230.35n 0 230.4n 0 230.45n 0
+ 230.5n 0 230.55n 0 230.6n 0 230.65n 0 230.7n 0 230.75n 0 230.8n 0 230.85n 0
+ 230.9n 0 230.95n 0 231n 0)
rsense sense 0 1meg

* transient from the power-up of VDDP, one spare period after the last cycle
.tran 0.1n 260n 0 2n uic
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15) v(clk) v(xdut.sae) v(xdut.xcore.rwl)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)

.control
set wr_vecnames
run

* Q and CLK for zamsense.decode
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(clk)

* every wordline, the replica wordline and SAE
wrdata wordlines.txt v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.xcore.rwl) v(xdut.sae)
.endc
.end
