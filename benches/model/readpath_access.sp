* Transistor access of the model's comparison
* The read path (control, decoder, row 15, the farthest column, the replica
* path, the extracted slice and the output driver) reads the farthest cell
* with Q moving both ways: an idle edge at 10 ns, a read of its 0 at 30 ns,
* a write of 1 at 50 ns, its read at 70 ns (Q rises), a write of 0 at 90 ns
* and its read at 110 ns (Q falls).
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/zam_readpath.spice"

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock and inputs through 500 ohm, changing 2 ns after an edge
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 500
vce ce_src 0 pwl(0 0 12n 0 12.1n {vdd})
rce ce_src ce 500
vwe we_src 0 pwl(0 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0 72n 0 72.1n {vdd} 92n {vdd} 92.1n 0)
rwe we_src we 500
va a_src 0 {vdd}
ra0 a_src a0 500
ra1 a_src a1 500
ra2 a_src a2 500
ra3 a_src a3 500
vd15 d_src 0 pwl(0 0 32n 0 32.1n {vdd} 72n {vdd} 72.1n 0)
rd15 d_src d15 500
rpd vss pd 500

xdut clk ce we a0 a1 a2 a3 d15 q15 pd vdd vss zam_readpath
cq15 q15 0 10f

* row 15 holds 0 in the strip's four columns; the other rows hold 1 and leak into BLB against it
@INITIAL@

* step pacing: every 250 ps while VDDP ramps, every 50 ps through each access
@PACE@
rpace pace 0 1meg

.save v(clk) v(q15)
.tran 0.1n 120n 0 2n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(clk) v(q15)
.endc
.end
