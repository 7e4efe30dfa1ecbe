* Control block of the model
* CLK to the wordline, SAE and the precharge, on a read of word 15. Fields
* in at-signs are filled in by zamsense.model before the run.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/zam_ctrl.spice"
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

* header, control, decoder and the driver of row 15
xheader pd vddp hold holdb vdd vss zam_header
xctrl clk ce we a0 a1 a2 a3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss d15
+ sae hold holdb aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen rwlb pchb rpchb wden vddp vss zam_ctrl
xrowdec aq0 aq1 aq2 aq3 wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ vddp vss zam_rowdec
xwl15 wlb15 wl15 hold vddp vss zam_wldrv
cwl15 wl15 vss 8f

* wordline load: the 16 cells of row 15, bitlines at VDDP
xrow0 vddp vddp wl15 vdd vss zam_bitcell
xrow1 vddp vddp wl15 vdd vss zam_bitcell
xrow2 vddp vddp wl15 vdd vss zam_bitcell
xrow3 vddp vddp wl15 vdd vss zam_bitcell
xrow4 vddp vddp wl15 vdd vss zam_bitcell
xrow5 vddp vddp wl15 vdd vss zam_bitcell
xrow6 vddp vddp wl15 vdd vss zam_bitcell
xrow7 vddp vddp wl15 vdd vss zam_bitcell
xrow8 vddp vddp wl15 vdd vss zam_bitcell
xrow9 vddp vddp wl15 vdd vss zam_bitcell
xrow10 vddp vddp wl15 vdd vss zam_bitcell
xrow11 vddp vddp wl15 vdd vss zam_bitcell
xrow12 vddp vddp wl15 vdd vss zam_bitcell
xrow13 vddp vddp wl15 vdd vss zam_bitcell
xrow14 vddp vddp wl15 vdd vss zam_bitcell
xrow15 vddp vddp wl15 vdd vss zam_bitcell

* replica path, its bitline as in the read path and the macro
xreplica rwlb rpchb hold sae rbl vdd vddp vss zam_replica
crbl rbl VSS 11.3f

* SAE, PCHB and WDEN load: one slice on precharged bitlines, and the gates of the other 12 columns
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vss vss vss vss qb0 qb1 qb2 qb3 pchb wden sae vddp vss zam_slice4
cbl0 bl0 vss 6f
cbl1 bl1 vss 6f
cbl2 bl2 vss 6f
cbl3 bl3 vss 6f
cblb0 blb0 vss 6f
cblb1 blb1 vss 6f
cblb2 blb2 vss 6f
cblb3 blb3 vss 6f
csaeload sae vss 60f
cpchbload pchb vss 48f
cwdenload wden vss 48f
csaew sae vss 8f
cpchbw pchb vss 8f
cwdenw wden vss 8f
cwlenw wlen vss 4f

.save v(clk) v(wl15) v(sae) v(pchb)
.tran 0.05n 40n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(clk) v(wl15) v(sae) v(pchb)
.endc
.end
