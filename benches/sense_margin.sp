* Sense margin on the read path
.include ../spice/zam_slice4.spice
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

* farthest cell holds 0, so BL falls; the other 15 cells hold 1 and leak into BLB against it
.ic v(xdut.xcore.xfar.q)=0 v(xdut.xcore.xfar.qb)={vdd}
.ic v(xdut.xcore.xcol0.q)={vdd} v(xdut.xcore.xcol0.qb)=0
.ic v(xdut.xcore.xcol1.q)={vdd} v(xdut.xcore.xcol1.qb)=0
.ic v(xdut.xcore.xcol2.q)={vdd} v(xdut.xcore.xcol2.qb)=0
.ic v(xdut.xcore.xcol3.q)={vdd} v(xdut.xcore.xcol3.qb)=0
.ic v(xdut.xcore.xcol4.q)={vdd} v(xdut.xcore.xcol4.qb)=0
.ic v(xdut.xcore.xcol5.q)={vdd} v(xdut.xcore.xcol5.qb)=0
.ic v(xdut.xcore.xcol6.q)={vdd} v(xdut.xcore.xcol6.qb)=0
.ic v(xdut.xcore.xcol7.q)={vdd} v(xdut.xcore.xcol7.qb)=0
.ic v(xdut.xcore.xcol8.q)={vdd} v(xdut.xcore.xcol8.qb)=0
.ic v(xdut.xcore.xcol9.q)={vdd} v(xdut.xcore.xcol9.qb)=0
.ic v(xdut.xcore.xcol10.q)={vdd} v(xdut.xcore.xcol10.qb)=0
.ic v(xdut.xcore.xcol11.q)={vdd} v(xdut.xcore.xcol11.qb)=0
.ic v(xdut.xcore.xcol12.q)={vdd} v(xdut.xcore.xcol12.qb)=0
.ic v(xdut.xcore.xcol13.q)={vdd} v(xdut.xcore.xcol13.qb)=0
.ic v(xdut.xcore.xcol14.q)={vdd} v(xdut.xcore.xcol14.qb)=0

.save v(xdut.sae) v(xdut.bl15) v(xdut.blb15)
.tran 0.05n 36n uic
.meas tran vbl find v(xdut.bl15) when v(xdut.sae)='vdd/2' rise=1 td=30n
.meas tran vblb find v(xdut.blb15) when v(xdut.sae)='vdd/2' rise=1 td=30n
.meas tran bl_diff_mv param='(vblb-vbl)*1000'
.end
