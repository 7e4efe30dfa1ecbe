* Write margin on the read path
.include ../spice/zam_slice4.spice
.include ../spice/zam_strip4.spice
.include ../spice/zam_replica_column.spice
.include ../spice/zam_readpath.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock and inputs through 500 ohm: VDDP powers up from 0, idle edges every
* 10 ns from 10 ns, the trip ramp from 11 to 50 ns, a write of 0 into word 15
* at 60 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 500
vce ce_src 0 pwl(0 0 50n 0 50.1n {vdd})
rce ce_src ce 500
vwe we_src 0 {vdd}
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

* Inner nodes of the read path
* The only lines that name them: each is joined to a node of this deck by a
* 0 V source, and the initial states follow. The farthest cell (row 15 of the
* strip's column 3, the macro's column 15) holds 1 on BL; every other cell of the
* strip holds 1 too, so its column's cells leak into BL against the write.
vnode_wl wl xdut.xcore.wl15 0
vnode_bl bl xdut.bl15 0
vnode_blb blb xdut.blb15 0
vnode_q q xdut.xcore.xstrip.xr15c3_q 0
vnode_qb qb xdut.xcore.xstrip.xr15c3_qb 0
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
.ic v(xdut.xcore.xstrip.xr15c0_q)={vdd} v(xdut.xcore.xstrip.xr15c0_qb)=0
.ic v(xdut.xcore.xstrip.xr15c1_q)={vdd} v(xdut.xcore.xstrip.xr15c1_qb)=0
.ic v(xdut.xcore.xstrip.xr15c2_q)={vdd} v(xdut.xcore.xstrip.xr15c2_qb)=0
.ic v(xdut.xcore.xstrip.xr15c3_q)={vdd} v(xdut.xcore.xstrip.xr15c3_qb)=0

* Trip ramp with the wordline held at VDD
* From 11 to 50 ns, with the control idle, switches hold WL and BLB at VDD
* and drive BL. BL falls to 0.9 V, then at 25 mV/ns to 0 V, which flips the
* cell to 0; BL returns, and BLB is held at 0 V for 0.8 ns to flip the cell
* back to 1 for the write. The cell lags the ramp as it leaves its state, so
* the trip reads low: 0.400 V against 0.405 to 0.410 V from a DC sweep of the
* same cell (fs, -20 C, no mismatch). That sweep took 161 s, as most of its
* points on the whole read path needed gmin stepping.
.model hold_switch sw vt={vdd/2} vh=0 ron=1 roff=1e9
vhold hold 0 pwl(0 0 11n 0 11.01n {vdd} 50n {vdd} 50.01n 0)
shold_wl wl vdd hold 0 hold_switch
shold_bl bl bl_ramp hold 0 hold_switch
shold_blb blb blb_ramp hold 0 hold_switch
vbl_ramp bl_ramp 0 pwl(0 {vdd} 11.5n {vdd} 12n 0.9 48n 0 48.2n {vdd})
vblb_ramp blb_ramp 0 pwl(0 {vdd} 48.5n {vdd} 48.7n 0 49.5n 0 49.7n {vdd})

* Write pacing: a breakpoint every 50 ps from 60.5 to 65 ns, over the
* wordline's rise, the flip and the wordline's fall. Against steps of at
* most 20 ps everywhere, it gives the flip time within 0.4% and the pulse
* within 0.6% at fs, -20 C (0.9% and 0.1% at ff, 85 C); steps of at most
* 0.2 ns alone gave the pulse 2% long at fs and 8% short at ff.
vpace pace 0 pwl(0 0
+ 60.50n 0 60.55n 0 60.60n 0 60.65n 0 60.70n 0 60.75n 0 60.80n 0 60.85n 0
+ 60.90n 0 60.95n 0 61.00n 0 61.05n 0 61.10n 0 61.15n 0 61.20n 0 61.25n 0
+ 61.30n 0 61.35n 0 61.40n 0 61.45n 0 61.50n 0 61.55n 0 61.60n 0 61.65n 0
+ 61.70n 0 61.75n 0 61.80n 0 61.85n 0 61.90n 0 61.95n 0 62.00n 0 62.05n 0
+ 62.10n 0 62.15n 0 62.20n 0 62.25n 0 62.30n 0 62.35n 0 62.40n 0 62.45n 0
+ 62.50n 0 62.55n 0 62.60n 0 62.65n 0 62.70n 0 62.75n 0 62.80n 0 62.85n 0
+ 62.90n 0 62.95n 0 63.00n 0 63.05n 0 63.10n 0 63.15n 0 63.20n 0 63.25n 0
+ 63.30n 0 63.35n 0 63.40n 0 63.45n 0 63.50n 0 63.55n 0 63.60n 0 63.65n 0
+ 63.70n 0 63.75n 0 63.80n 0 63.85n 0 63.90n 0 63.95n 0 64.00n 0 64.05n 0
+ 64.10n 0 64.15n 0 64.20n 0 64.25n 0 64.30n 0 64.35n 0 64.40n 0 64.45n 0
+ 64.50n 0 64.55n 0 64.60n 0 64.65n 0 64.70n 0 64.75n 0 64.80n 0 64.85n 0
+ 64.90n 0 64.95n 0 65.00n 0)
rpace pace 0 1meg

* cell state, q - qb
bcell cell 0 v=v(q)-v(qb)

* Steps of at most 0.2 ns on the ramp: 20 ps moved the trip by under 1 mV
.save v(wl) v(bl) v(q) v(qb) v(cell)
.tran 0.05n 66n 0 0.2n uic

* trip voltage
.meas tran write_trip_v find v(bl) when v(cell)=0 fall=1 td=12n

* write through the control
.meas tran t_wl_rise when v(wl)='vdd/2' rise=1 td=59n
.meas tran t_wl_fall when v(wl)='vdd/2' fall=1 td=59n
.meas tran t_flip when v(cell)=0 fall=1 td=59n
.meas tran write_flip_ns param='(t_flip - t_wl_rise)*1e9'
.meas tran write_pulse_ns param='(t_wl_fall - t_wl_rise)*1e9'
.end
