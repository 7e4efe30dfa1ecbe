* Sense margin on the read path
.include ../spice/zam_slice4.spice
.include ../spice/zam_strip4.spice
.include ../spice/zam_replica_column.spice
.include ../spice/zam_readpath.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock and inputs through 500 ohm: VDDP powers up from 0, an idle edge at 10 ns, a read of word 15 at 30 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 500
vce ce_src 0 pwl(0 0 12n 0 12.1n {vdd})
rce ce_src ce 500
vwe we_src 0 0
rwe we_src we 500
va0 a_src 0 {vdd}
ra0 a_src a0 500
ra1 a_src a1 500
ra2 a_src a2 500
ra3 a_src a3 500
vd15 d_src 0 0
rd15 d_src d15 500
vpd pd_src 0 0
rpd pd_src pd 500

xdut clk ce we a0 a1 a2 a3 d15 q15 pd vdd vss zam_readpath
cq15 q15 0 10f

* The farthest cell (row 15, column 15) holds 0, so BL15 falls, and its neighbours in
* columns 12 to 14 read the same data. Every other cell of the strip holds 1 and
* leaks into BLB against the read.
.ic v(xdut.xcore.xstrip.xr0c0_q)={vdd} v(xdut.xcore.xstrip.xr0c0_qb)=0
.ic v(xdut.xcore.xstrip.xr0c1_q)={vdd} v(xdut.xcore.xstrip.xr0c1_qb)=0
.ic v(xdut.xcore.xstrip.xr0c2_q)={vdd} v(xdut.xcore.xstrip.xr0c2_qb)=0
.ic v(xdut.xcore.xstrip.xr0c3_q)={vdd} v(xdut.xcore.xstrip.xr0c3_qb)=0
.ic v(xdut.xcore.xstrip.xr1c0_q)={vdd} v(xdut.xcore.xstrip.xr1c0_qb)=0
.ic v(xdut.xcore.xstrip.xr1c1_q)={vdd} v(xdut.xcore.xstrip.xr1c1_qb)=0
.ic v(xdut.xcore.xstrip.xr1c2_q)={vdd} v(xdut.xcore.xstrip.xr1c2_qb)=0
.ic v(xdut.xcore.xstrip.xr1c3_q)={vdd} v(xdut.xcore.xstrip.xr1c3_qb)=0
.ic v(xdut.xcore.xstrip.xr2c0_q)={vdd} v(xdut.xcore.xstrip.xr2c0_qb)=0
.ic v(xdut.xcore.xstrip.xr2c1_q)={vdd} v(xdut.xcore.xstrip.xr2c1_qb)=0
.ic v(xdut.xcore.xstrip.xr2c2_q)={vdd} v(xdut.xcore.xstrip.xr2c2_qb)=0
.ic v(xdut.xcore.xstrip.xr2c3_q)={vdd} v(xdut.xcore.xstrip.xr2c3_qb)=0
.ic v(xdut.xcore.xstrip.xr3c0_q)={vdd} v(xdut.xcore.xstrip.xr3c0_qb)=0
.ic v(xdut.xcore.xstrip.xr3c1_q)={vdd} v(xdut.xcore.xstrip.xr3c1_qb)=0
.ic v(xdut.xcore.xstrip.xr3c2_q)={vdd} v(xdut.xcore.xstrip.xr3c2_qb)=0
.ic v(xdut.xcore.xstrip.xr3c3_q)={vdd} v(xdut.xcore.xstrip.xr3c3_qb)=0
.ic v(xdut.xcore.xstrip.xr4c0_q)={vdd} v(xdut.xcore.xstrip.xr4c0_qb)=0
.ic v(xdut.xcore.xstrip.xr4c1_q)={vdd} v(xdut.xcore.xstrip.xr4c1_qb)=0
.ic v(xdut.xcore.xstrip.xr4c2_q)={vdd} v(xdut.xcore.xstrip.xr4c2_qb)=0
.ic v(xdut.xcore.xstrip.xr4c3_q)={vdd} v(xdut.xcore.xstrip.xr4c3_qb)=0
.ic v(xdut.xcore.xstrip.xr5c0_q)={vdd} v(xdut.xcore.xstrip.xr5c0_qb)=0
.ic v(xdut.xcore.xstrip.xr5c1_q)={vdd} v(xdut.xcore.xstrip.xr5c1_qb)=0
.ic v(xdut.xcore.xstrip.xr5c2_q)={vdd} v(xdut.xcore.xstrip.xr5c2_qb)=0
.ic v(xdut.xcore.xstrip.xr5c3_q)={vdd} v(xdut.xcore.xstrip.xr5c3_qb)=0
.ic v(xdut.xcore.xstrip.xr6c0_q)={vdd} v(xdut.xcore.xstrip.xr6c0_qb)=0
.ic v(xdut.xcore.xstrip.xr6c1_q)={vdd} v(xdut.xcore.xstrip.xr6c1_qb)=0
.ic v(xdut.xcore.xstrip.xr6c2_q)={vdd} v(xdut.xcore.xstrip.xr6c2_qb)=0
.ic v(xdut.xcore.xstrip.xr6c3_q)={vdd} v(xdut.xcore.xstrip.xr6c3_qb)=0
.ic v(xdut.xcore.xstrip.xr7c0_q)={vdd} v(xdut.xcore.xstrip.xr7c0_qb)=0
.ic v(xdut.xcore.xstrip.xr7c1_q)={vdd} v(xdut.xcore.xstrip.xr7c1_qb)=0
.ic v(xdut.xcore.xstrip.xr7c2_q)={vdd} v(xdut.xcore.xstrip.xr7c2_qb)=0
.ic v(xdut.xcore.xstrip.xr7c3_q)={vdd} v(xdut.xcore.xstrip.xr7c3_qb)=0
.ic v(xdut.xcore.xstrip.xr8c0_q)={vdd} v(xdut.xcore.xstrip.xr8c0_qb)=0
.ic v(xdut.xcore.xstrip.xr8c1_q)={vdd} v(xdut.xcore.xstrip.xr8c1_qb)=0
.ic v(xdut.xcore.xstrip.xr8c2_q)={vdd} v(xdut.xcore.xstrip.xr8c2_qb)=0
.ic v(xdut.xcore.xstrip.xr8c3_q)={vdd} v(xdut.xcore.xstrip.xr8c3_qb)=0
.ic v(xdut.xcore.xstrip.xr9c0_q)={vdd} v(xdut.xcore.xstrip.xr9c0_qb)=0
.ic v(xdut.xcore.xstrip.xr9c1_q)={vdd} v(xdut.xcore.xstrip.xr9c1_qb)=0
.ic v(xdut.xcore.xstrip.xr9c2_q)={vdd} v(xdut.xcore.xstrip.xr9c2_qb)=0
.ic v(xdut.xcore.xstrip.xr9c3_q)={vdd} v(xdut.xcore.xstrip.xr9c3_qb)=0
.ic v(xdut.xcore.xstrip.xr10c0_q)={vdd} v(xdut.xcore.xstrip.xr10c0_qb)=0
.ic v(xdut.xcore.xstrip.xr10c1_q)={vdd} v(xdut.xcore.xstrip.xr10c1_qb)=0
.ic v(xdut.xcore.xstrip.xr10c2_q)={vdd} v(xdut.xcore.xstrip.xr10c2_qb)=0
.ic v(xdut.xcore.xstrip.xr10c3_q)={vdd} v(xdut.xcore.xstrip.xr10c3_qb)=0
.ic v(xdut.xcore.xstrip.xr11c0_q)={vdd} v(xdut.xcore.xstrip.xr11c0_qb)=0
.ic v(xdut.xcore.xstrip.xr11c1_q)={vdd} v(xdut.xcore.xstrip.xr11c1_qb)=0
.ic v(xdut.xcore.xstrip.xr11c2_q)={vdd} v(xdut.xcore.xstrip.xr11c2_qb)=0
.ic v(xdut.xcore.xstrip.xr11c3_q)={vdd} v(xdut.xcore.xstrip.xr11c3_qb)=0
.ic v(xdut.xcore.xstrip.xr12c0_q)={vdd} v(xdut.xcore.xstrip.xr12c0_qb)=0
.ic v(xdut.xcore.xstrip.xr12c1_q)={vdd} v(xdut.xcore.xstrip.xr12c1_qb)=0
.ic v(xdut.xcore.xstrip.xr12c2_q)={vdd} v(xdut.xcore.xstrip.xr12c2_qb)=0
.ic v(xdut.xcore.xstrip.xr12c3_q)={vdd} v(xdut.xcore.xstrip.xr12c3_qb)=0
.ic v(xdut.xcore.xstrip.xr13c0_q)={vdd} v(xdut.xcore.xstrip.xr13c0_qb)=0
.ic v(xdut.xcore.xstrip.xr13c1_q)={vdd} v(xdut.xcore.xstrip.xr13c1_qb)=0
.ic v(xdut.xcore.xstrip.xr13c2_q)={vdd} v(xdut.xcore.xstrip.xr13c2_qb)=0
.ic v(xdut.xcore.xstrip.xr13c3_q)={vdd} v(xdut.xcore.xstrip.xr13c3_qb)=0
.ic v(xdut.xcore.xstrip.xr14c0_q)={vdd} v(xdut.xcore.xstrip.xr14c0_qb)=0
.ic v(xdut.xcore.xstrip.xr14c1_q)={vdd} v(xdut.xcore.xstrip.xr14c1_qb)=0
.ic v(xdut.xcore.xstrip.xr14c2_q)={vdd} v(xdut.xcore.xstrip.xr14c2_qb)=0
.ic v(xdut.xcore.xstrip.xr14c3_q)={vdd} v(xdut.xcore.xstrip.xr14c3_qb)=0
.ic v(xdut.xcore.xstrip.xr15c0_q)=0 v(xdut.xcore.xstrip.xr15c0_qb)={vdd}
.ic v(xdut.xcore.xstrip.xr15c1_q)=0 v(xdut.xcore.xstrip.xr15c1_qb)={vdd}
.ic v(xdut.xcore.xstrip.xr15c2_q)=0 v(xdut.xcore.xstrip.xr15c2_qb)={vdd}
.ic v(xdut.xcore.xstrip.xr15c3_q)=0 v(xdut.xcore.xstrip.xr15c3_qb)={vdd}

.save v(xdut.sae) v(xdut.bl15) v(xdut.blb15)
* Step pacing: a breakpoint every 250 ps for 16 ns while VDDP ramps, and every
* 50 ps for 2.8 ns after the read's edge at 30 ns; steps of up to 2 ns elsewhere.
* Against 25 ps in the read's window the split agrees within 0.4% at fs and 85 C
* (design notes, "The split at SAE followed the largest step").
vpace pace 0 pwl(
+ 0.000n 0 0.250n 0 0.500n 0 0.750n 0 1.000n 0 1.250n 0 1.500n 0 1.750n 0
+ 2.000n 0 2.250n 0 2.500n 0 2.750n 0 3.000n 0 3.250n 0 3.500n 0 3.750n 0
+ 4.000n 0 4.250n 0 4.500n 0 4.750n 0 5.000n 0 5.250n 0 5.500n 0 5.750n 0
+ 6.000n 0 6.250n 0 6.500n 0 6.750n 0 7.000n 0 7.250n 0 7.500n 0 7.750n 0
+ 8.000n 0 8.250n 0 8.500n 0 8.750n 0 9.000n 0 9.250n 0 9.500n 0 9.750n 0
+ 10.000n 0 10.250n 0 10.500n 0 10.750n 0 11.000n 0 11.250n 0 11.500n 0 11.750n 0
+ 12.000n 0 12.250n 0 12.500n 0 12.750n 0 13.000n 0 13.250n 0 13.500n 0 13.750n 0
+ 14.000n 0 14.250n 0 14.500n 0 14.750n 0 15.000n 0 15.250n 0 15.500n 0 15.750n 0
+ 16.000n 0 30.000n 0 30.050n 0 30.100n 0 30.150n 0 30.200n 0 30.250n 0 30.300n 0
+ 30.350n 0 30.400n 0 30.450n 0 30.500n 0 30.550n 0 30.600n 0 30.650n 0 30.700n 0
+ 30.750n 0 30.800n 0 30.850n 0 30.900n 0 30.950n 0 31.000n 0 31.050n 0 31.100n 0
+ 31.150n 0 31.200n 0 31.250n 0 31.300n 0 31.350n 0 31.400n 0 31.450n 0 31.500n 0
+ 31.550n 0 31.600n 0 31.650n 0 31.700n 0 31.750n 0 31.800n 0 31.850n 0 31.900n 0
+ 31.950n 0 32.000n 0 32.050n 0 32.100n 0 32.150n 0 32.200n 0 32.250n 0 32.300n 0
+ 32.350n 0 32.400n 0 32.450n 0 32.500n 0 32.550n 0 32.600n 0 32.650n 0 32.700n 0
+ 32.750n 0 32.800n 0)
rpace pace 0 1meg
.tran 0.05n 36n 0 2n uic
.meas tran vbl find v(xdut.bl15) when v(xdut.sae)='vdd/2' rise=1 td=30n
.meas tran vblb find v(xdut.blb15) when v(xdut.sae)='vdd/2' rise=1 td=30n
.meas tran bl_diff_mv param='(vblb-vbl)*1000'
.end
