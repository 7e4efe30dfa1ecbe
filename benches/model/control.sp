* Control block of the model
* CLK to the wordline, SAE and the precharge, on a read of word 15, with the
* core of the read path and its slice as their loads, and no output driver.
* Fields in at-signs are filled in by zamsense.model before the run.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/zam_readpath.spice"
.param vsupply=@VSUPPLY@

* supplies
vdd vdd 0 {vsupply}
vss vss 0 0

* clock and inputs through 500 ohm: VDDP powers up from 0, an idle edge at 10 ns, a read of word 15 at 30 ns
vclk clk_src 0 pulse(0 {vsupply} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 500
vce ce_src 0 pwl(0 0 12n 0 12.1n {vsupply})
rce ce_src ce 500
va a_src 0 {vsupply}
ra0 a_src a0 500
ra1 a_src a1 500
ra2 a_src a2 500
ra3 a_src a3 500
rwe vss we 500
rd15 vss d15 500
rpd vss pd 500

* the read path's core: header, control, decoder, row 15, the last strip and
* the replica path, with the other strips' and slices' wiring and gate loads
xcore clk ce we a0 a1 a2 a3 d15 pd vdd vss bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 pchb wden sae dq15 hold vddp
+ zam_readcore

* the core's next stage: the slice on the bitlines, as in the read path
xslice bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vss vss vss dq15 q12 q13 q14 q15 qb12 qb13 qb14 qb15 pchb wden sae vddp vss zam_slice4

* row 15 holds 0 and the strip's other rows 1, as in the read path's benches
@INITIAL@

.save v(clk) v(xcore.wl15) v(sae) v(pchb)
.tran 0.05n 40n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(clk) v(xcore.wl15) v(sae) v(pchb)
.endc
.end
