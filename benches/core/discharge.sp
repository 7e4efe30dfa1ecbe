* Farthest-cell discharge of the drawn core
* The core alone, its bitlines and the replica bitline precharged until 1 ns.
* Then row 15 opens through the row driver's cell and the replica wordline
* through the replica periphery's own driver, from the same 50 ps edge of
* their inputs at 1 ns. The split of the farthest column (15) when the core's
* own SAE rises is what the sense timing leaves the amplifier. In the macro
* the replica wordline leads the data wordline, so this split is the larger.
.include ../../spice/zam_core.spice
* the row driver, a schematic cell that this configuration does not draw
.include ../../build/cells/zam_wldrv.spice

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwlb rpchb pchb wden sae done hold d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vdd vddp vss zam_core

* rows 0 to 14 off, row 15 opened after the precharge ends
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
* row 15 through its driver
vwlb15 wlb15 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xwl15 wlb15 wl15 hold vddp vss zam_wldrv
vpchb pchb 0 pwl(0 0 0.9n 0 1n {vdd})
vrpchb rpchb 0 pwl(0 0 0.9n 0 1n {vdd})
* replica wordline through the replica's driver, write drivers off; SAE and
* DONE come from the core's replica path
vrwlb rwlb 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold hold 0 0
vwden wden 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0
vd10 d10 0 0
vd11 d11 0 0
vd12 d12 0 0
vd13 d13 0 0
vd14 d14 0 0
vd15 d15 0 0

* row 15 holds 0 in every column, so each column's BL falls beside its neighbour's; the other rows hold 1
.ic v(xcore.xstrip0_xr0c0_q)={vdd} v(xcore.xstrip0_xr0c0_qb)=0
.ic v(xcore.xstrip0_xr0c1_q)={vdd} v(xcore.xstrip0_xr0c1_qb)=0
.ic v(xcore.xstrip0_xr0c2_q)={vdd} v(xcore.xstrip0_xr0c2_qb)=0
.ic v(xcore.xstrip0_xr0c3_q)={vdd} v(xcore.xstrip0_xr0c3_qb)=0
.ic v(xcore.xstrip0_xr1c0_q)={vdd} v(xcore.xstrip0_xr1c0_qb)=0
.ic v(xcore.xstrip0_xr1c1_q)={vdd} v(xcore.xstrip0_xr1c1_qb)=0
.ic v(xcore.xstrip0_xr1c2_q)={vdd} v(xcore.xstrip0_xr1c2_qb)=0
.ic v(xcore.xstrip0_xr1c3_q)={vdd} v(xcore.xstrip0_xr1c3_qb)=0
.ic v(xcore.xstrip0_xr2c0_q)={vdd} v(xcore.xstrip0_xr2c0_qb)=0
.ic v(xcore.xstrip0_xr2c1_q)={vdd} v(xcore.xstrip0_xr2c1_qb)=0
.ic v(xcore.xstrip0_xr2c2_q)={vdd} v(xcore.xstrip0_xr2c2_qb)=0
.ic v(xcore.xstrip0_xr2c3_q)={vdd} v(xcore.xstrip0_xr2c3_qb)=0
.ic v(xcore.xstrip0_xr3c0_q)={vdd} v(xcore.xstrip0_xr3c0_qb)=0
.ic v(xcore.xstrip0_xr3c1_q)={vdd} v(xcore.xstrip0_xr3c1_qb)=0
.ic v(xcore.xstrip0_xr3c2_q)={vdd} v(xcore.xstrip0_xr3c2_qb)=0
.ic v(xcore.xstrip0_xr3c3_q)={vdd} v(xcore.xstrip0_xr3c3_qb)=0
.ic v(xcore.xstrip0_xr4c0_q)={vdd} v(xcore.xstrip0_xr4c0_qb)=0
.ic v(xcore.xstrip0_xr4c1_q)={vdd} v(xcore.xstrip0_xr4c1_qb)=0
.ic v(xcore.xstrip0_xr4c2_q)={vdd} v(xcore.xstrip0_xr4c2_qb)=0
.ic v(xcore.xstrip0_xr4c3_q)={vdd} v(xcore.xstrip0_xr4c3_qb)=0
.ic v(xcore.xstrip0_xr5c0_q)={vdd} v(xcore.xstrip0_xr5c0_qb)=0
.ic v(xcore.xstrip0_xr5c1_q)={vdd} v(xcore.xstrip0_xr5c1_qb)=0
.ic v(xcore.xstrip0_xr5c2_q)={vdd} v(xcore.xstrip0_xr5c2_qb)=0
.ic v(xcore.xstrip0_xr5c3_q)={vdd} v(xcore.xstrip0_xr5c3_qb)=0
.ic v(xcore.xstrip0_xr6c0_q)={vdd} v(xcore.xstrip0_xr6c0_qb)=0
.ic v(xcore.xstrip0_xr6c1_q)={vdd} v(xcore.xstrip0_xr6c1_qb)=0
.ic v(xcore.xstrip0_xr6c2_q)={vdd} v(xcore.xstrip0_xr6c2_qb)=0
.ic v(xcore.xstrip0_xr6c3_q)={vdd} v(xcore.xstrip0_xr6c3_qb)=0
.ic v(xcore.xstrip0_xr7c0_q)={vdd} v(xcore.xstrip0_xr7c0_qb)=0
.ic v(xcore.xstrip0_xr7c1_q)={vdd} v(xcore.xstrip0_xr7c1_qb)=0
.ic v(xcore.xstrip0_xr7c2_q)={vdd} v(xcore.xstrip0_xr7c2_qb)=0
.ic v(xcore.xstrip0_xr7c3_q)={vdd} v(xcore.xstrip0_xr7c3_qb)=0
.ic v(xcore.xstrip0_xr8c0_q)={vdd} v(xcore.xstrip0_xr8c0_qb)=0
.ic v(xcore.xstrip0_xr8c1_q)={vdd} v(xcore.xstrip0_xr8c1_qb)=0
.ic v(xcore.xstrip0_xr8c2_q)={vdd} v(xcore.xstrip0_xr8c2_qb)=0
.ic v(xcore.xstrip0_xr8c3_q)={vdd} v(xcore.xstrip0_xr8c3_qb)=0
.ic v(xcore.xstrip0_xr9c0_q)={vdd} v(xcore.xstrip0_xr9c0_qb)=0
.ic v(xcore.xstrip0_xr9c1_q)={vdd} v(xcore.xstrip0_xr9c1_qb)=0
.ic v(xcore.xstrip0_xr9c2_q)={vdd} v(xcore.xstrip0_xr9c2_qb)=0
.ic v(xcore.xstrip0_xr9c3_q)={vdd} v(xcore.xstrip0_xr9c3_qb)=0
.ic v(xcore.xstrip0_xr10c0_q)={vdd} v(xcore.xstrip0_xr10c0_qb)=0
.ic v(xcore.xstrip0_xr10c1_q)={vdd} v(xcore.xstrip0_xr10c1_qb)=0
.ic v(xcore.xstrip0_xr10c2_q)={vdd} v(xcore.xstrip0_xr10c2_qb)=0
.ic v(xcore.xstrip0_xr10c3_q)={vdd} v(xcore.xstrip0_xr10c3_qb)=0
.ic v(xcore.xstrip0_xr11c0_q)={vdd} v(xcore.xstrip0_xr11c0_qb)=0
.ic v(xcore.xstrip0_xr11c1_q)={vdd} v(xcore.xstrip0_xr11c1_qb)=0
.ic v(xcore.xstrip0_xr11c2_q)={vdd} v(xcore.xstrip0_xr11c2_qb)=0
.ic v(xcore.xstrip0_xr11c3_q)={vdd} v(xcore.xstrip0_xr11c3_qb)=0
.ic v(xcore.xstrip0_xr12c0_q)={vdd} v(xcore.xstrip0_xr12c0_qb)=0
.ic v(xcore.xstrip0_xr12c1_q)={vdd} v(xcore.xstrip0_xr12c1_qb)=0
.ic v(xcore.xstrip0_xr12c2_q)={vdd} v(xcore.xstrip0_xr12c2_qb)=0
.ic v(xcore.xstrip0_xr12c3_q)={vdd} v(xcore.xstrip0_xr12c3_qb)=0
.ic v(xcore.xstrip0_xr13c0_q)={vdd} v(xcore.xstrip0_xr13c0_qb)=0
.ic v(xcore.xstrip0_xr13c1_q)={vdd} v(xcore.xstrip0_xr13c1_qb)=0
.ic v(xcore.xstrip0_xr13c2_q)={vdd} v(xcore.xstrip0_xr13c2_qb)=0
.ic v(xcore.xstrip0_xr13c3_q)={vdd} v(xcore.xstrip0_xr13c3_qb)=0
.ic v(xcore.xstrip0_xr14c0_q)={vdd} v(xcore.xstrip0_xr14c0_qb)=0
.ic v(xcore.xstrip0_xr14c1_q)={vdd} v(xcore.xstrip0_xr14c1_qb)=0
.ic v(xcore.xstrip0_xr14c2_q)={vdd} v(xcore.xstrip0_xr14c2_qb)=0
.ic v(xcore.xstrip0_xr14c3_q)={vdd} v(xcore.xstrip0_xr14c3_qb)=0
.ic v(xcore.xstrip0_xr15c0_q)=0 v(xcore.xstrip0_xr15c0_qb)={vdd}
.ic v(xcore.xstrip0_xr15c1_q)=0 v(xcore.xstrip0_xr15c1_qb)={vdd}
.ic v(xcore.xstrip0_xr15c2_q)=0 v(xcore.xstrip0_xr15c2_qb)={vdd}
.ic v(xcore.xstrip0_xr15c3_q)=0 v(xcore.xstrip0_xr15c3_qb)={vdd}
.ic v(xcore.xstrip1_xr0c0_q)={vdd} v(xcore.xstrip1_xr0c0_qb)=0
.ic v(xcore.xstrip1_xr0c1_q)={vdd} v(xcore.xstrip1_xr0c1_qb)=0
.ic v(xcore.xstrip1_xr0c2_q)={vdd} v(xcore.xstrip1_xr0c2_qb)=0
.ic v(xcore.xstrip1_xr0c3_q)={vdd} v(xcore.xstrip1_xr0c3_qb)=0
.ic v(xcore.xstrip1_xr1c0_q)={vdd} v(xcore.xstrip1_xr1c0_qb)=0
.ic v(xcore.xstrip1_xr1c1_q)={vdd} v(xcore.xstrip1_xr1c1_qb)=0
.ic v(xcore.xstrip1_xr1c2_q)={vdd} v(xcore.xstrip1_xr1c2_qb)=0
.ic v(xcore.xstrip1_xr1c3_q)={vdd} v(xcore.xstrip1_xr1c3_qb)=0
.ic v(xcore.xstrip1_xr2c0_q)={vdd} v(xcore.xstrip1_xr2c0_qb)=0
.ic v(xcore.xstrip1_xr2c1_q)={vdd} v(xcore.xstrip1_xr2c1_qb)=0
.ic v(xcore.xstrip1_xr2c2_q)={vdd} v(xcore.xstrip1_xr2c2_qb)=0
.ic v(xcore.xstrip1_xr2c3_q)={vdd} v(xcore.xstrip1_xr2c3_qb)=0
.ic v(xcore.xstrip1_xr3c0_q)={vdd} v(xcore.xstrip1_xr3c0_qb)=0
.ic v(xcore.xstrip1_xr3c1_q)={vdd} v(xcore.xstrip1_xr3c1_qb)=0
.ic v(xcore.xstrip1_xr3c2_q)={vdd} v(xcore.xstrip1_xr3c2_qb)=0
.ic v(xcore.xstrip1_xr3c3_q)={vdd} v(xcore.xstrip1_xr3c3_qb)=0
.ic v(xcore.xstrip1_xr4c0_q)={vdd} v(xcore.xstrip1_xr4c0_qb)=0
.ic v(xcore.xstrip1_xr4c1_q)={vdd} v(xcore.xstrip1_xr4c1_qb)=0
.ic v(xcore.xstrip1_xr4c2_q)={vdd} v(xcore.xstrip1_xr4c2_qb)=0
.ic v(xcore.xstrip1_xr4c3_q)={vdd} v(xcore.xstrip1_xr4c3_qb)=0
.ic v(xcore.xstrip1_xr5c0_q)={vdd} v(xcore.xstrip1_xr5c0_qb)=0
.ic v(xcore.xstrip1_xr5c1_q)={vdd} v(xcore.xstrip1_xr5c1_qb)=0
.ic v(xcore.xstrip1_xr5c2_q)={vdd} v(xcore.xstrip1_xr5c2_qb)=0
.ic v(xcore.xstrip1_xr5c3_q)={vdd} v(xcore.xstrip1_xr5c3_qb)=0
.ic v(xcore.xstrip1_xr6c0_q)={vdd} v(xcore.xstrip1_xr6c0_qb)=0
.ic v(xcore.xstrip1_xr6c1_q)={vdd} v(xcore.xstrip1_xr6c1_qb)=0
.ic v(xcore.xstrip1_xr6c2_q)={vdd} v(xcore.xstrip1_xr6c2_qb)=0
.ic v(xcore.xstrip1_xr6c3_q)={vdd} v(xcore.xstrip1_xr6c3_qb)=0
.ic v(xcore.xstrip1_xr7c0_q)={vdd} v(xcore.xstrip1_xr7c0_qb)=0
.ic v(xcore.xstrip1_xr7c1_q)={vdd} v(xcore.xstrip1_xr7c1_qb)=0
.ic v(xcore.xstrip1_xr7c2_q)={vdd} v(xcore.xstrip1_xr7c2_qb)=0
.ic v(xcore.xstrip1_xr7c3_q)={vdd} v(xcore.xstrip1_xr7c3_qb)=0
.ic v(xcore.xstrip1_xr8c0_q)={vdd} v(xcore.xstrip1_xr8c0_qb)=0
.ic v(xcore.xstrip1_xr8c1_q)={vdd} v(xcore.xstrip1_xr8c1_qb)=0
.ic v(xcore.xstrip1_xr8c2_q)={vdd} v(xcore.xstrip1_xr8c2_qb)=0
.ic v(xcore.xstrip1_xr8c3_q)={vdd} v(xcore.xstrip1_xr8c3_qb)=0
.ic v(xcore.xstrip1_xr9c0_q)={vdd} v(xcore.xstrip1_xr9c0_qb)=0
.ic v(xcore.xstrip1_xr9c1_q)={vdd} v(xcore.xstrip1_xr9c1_qb)=0
.ic v(xcore.xstrip1_xr9c2_q)={vdd} v(xcore.xstrip1_xr9c2_qb)=0
.ic v(xcore.xstrip1_xr9c3_q)={vdd} v(xcore.xstrip1_xr9c3_qb)=0
.ic v(xcore.xstrip1_xr10c0_q)={vdd} v(xcore.xstrip1_xr10c0_qb)=0
.ic v(xcore.xstrip1_xr10c1_q)={vdd} v(xcore.xstrip1_xr10c1_qb)=0
.ic v(xcore.xstrip1_xr10c2_q)={vdd} v(xcore.xstrip1_xr10c2_qb)=0
.ic v(xcore.xstrip1_xr10c3_q)={vdd} v(xcore.xstrip1_xr10c3_qb)=0
.ic v(xcore.xstrip1_xr11c0_q)={vdd} v(xcore.xstrip1_xr11c0_qb)=0
.ic v(xcore.xstrip1_xr11c1_q)={vdd} v(xcore.xstrip1_xr11c1_qb)=0
.ic v(xcore.xstrip1_xr11c2_q)={vdd} v(xcore.xstrip1_xr11c2_qb)=0
.ic v(xcore.xstrip1_xr11c3_q)={vdd} v(xcore.xstrip1_xr11c3_qb)=0
.ic v(xcore.xstrip1_xr12c0_q)={vdd} v(xcore.xstrip1_xr12c0_qb)=0
.ic v(xcore.xstrip1_xr12c1_q)={vdd} v(xcore.xstrip1_xr12c1_qb)=0
.ic v(xcore.xstrip1_xr12c2_q)={vdd} v(xcore.xstrip1_xr12c2_qb)=0
.ic v(xcore.xstrip1_xr12c3_q)={vdd} v(xcore.xstrip1_xr12c3_qb)=0
.ic v(xcore.xstrip1_xr13c0_q)={vdd} v(xcore.xstrip1_xr13c0_qb)=0
.ic v(xcore.xstrip1_xr13c1_q)={vdd} v(xcore.xstrip1_xr13c1_qb)=0
.ic v(xcore.xstrip1_xr13c2_q)={vdd} v(xcore.xstrip1_xr13c2_qb)=0
.ic v(xcore.xstrip1_xr13c3_q)={vdd} v(xcore.xstrip1_xr13c3_qb)=0
.ic v(xcore.xstrip1_xr14c0_q)={vdd} v(xcore.xstrip1_xr14c0_qb)=0
.ic v(xcore.xstrip1_xr14c1_q)={vdd} v(xcore.xstrip1_xr14c1_qb)=0
.ic v(xcore.xstrip1_xr14c2_q)={vdd} v(xcore.xstrip1_xr14c2_qb)=0
.ic v(xcore.xstrip1_xr14c3_q)={vdd} v(xcore.xstrip1_xr14c3_qb)=0
.ic v(xcore.xstrip1_xr15c0_q)=0 v(xcore.xstrip1_xr15c0_qb)={vdd}
.ic v(xcore.xstrip1_xr15c1_q)=0 v(xcore.xstrip1_xr15c1_qb)={vdd}
.ic v(xcore.xstrip1_xr15c2_q)=0 v(xcore.xstrip1_xr15c2_qb)={vdd}
.ic v(xcore.xstrip1_xr15c3_q)=0 v(xcore.xstrip1_xr15c3_qb)={vdd}
.ic v(xcore.xstrip2_xr0c0_q)={vdd} v(xcore.xstrip2_xr0c0_qb)=0
.ic v(xcore.xstrip2_xr0c1_q)={vdd} v(xcore.xstrip2_xr0c1_qb)=0
.ic v(xcore.xstrip2_xr0c2_q)={vdd} v(xcore.xstrip2_xr0c2_qb)=0
.ic v(xcore.xstrip2_xr0c3_q)={vdd} v(xcore.xstrip2_xr0c3_qb)=0
.ic v(xcore.xstrip2_xr1c0_q)={vdd} v(xcore.xstrip2_xr1c0_qb)=0
.ic v(xcore.xstrip2_xr1c1_q)={vdd} v(xcore.xstrip2_xr1c1_qb)=0
.ic v(xcore.xstrip2_xr1c2_q)={vdd} v(xcore.xstrip2_xr1c2_qb)=0
.ic v(xcore.xstrip2_xr1c3_q)={vdd} v(xcore.xstrip2_xr1c3_qb)=0
.ic v(xcore.xstrip2_xr2c0_q)={vdd} v(xcore.xstrip2_xr2c0_qb)=0
.ic v(xcore.xstrip2_xr2c1_q)={vdd} v(xcore.xstrip2_xr2c1_qb)=0
.ic v(xcore.xstrip2_xr2c2_q)={vdd} v(xcore.xstrip2_xr2c2_qb)=0
.ic v(xcore.xstrip2_xr2c3_q)={vdd} v(xcore.xstrip2_xr2c3_qb)=0
.ic v(xcore.xstrip2_xr3c0_q)={vdd} v(xcore.xstrip2_xr3c0_qb)=0
.ic v(xcore.xstrip2_xr3c1_q)={vdd} v(xcore.xstrip2_xr3c1_qb)=0
.ic v(xcore.xstrip2_xr3c2_q)={vdd} v(xcore.xstrip2_xr3c2_qb)=0
.ic v(xcore.xstrip2_xr3c3_q)={vdd} v(xcore.xstrip2_xr3c3_qb)=0
.ic v(xcore.xstrip2_xr4c0_q)={vdd} v(xcore.xstrip2_xr4c0_qb)=0
.ic v(xcore.xstrip2_xr4c1_q)={vdd} v(xcore.xstrip2_xr4c1_qb)=0
.ic v(xcore.xstrip2_xr4c2_q)={vdd} v(xcore.xstrip2_xr4c2_qb)=0
.ic v(xcore.xstrip2_xr4c3_q)={vdd} v(xcore.xstrip2_xr4c3_qb)=0
.ic v(xcore.xstrip2_xr5c0_q)={vdd} v(xcore.xstrip2_xr5c0_qb)=0
.ic v(xcore.xstrip2_xr5c1_q)={vdd} v(xcore.xstrip2_xr5c1_qb)=0
.ic v(xcore.xstrip2_xr5c2_q)={vdd} v(xcore.xstrip2_xr5c2_qb)=0
.ic v(xcore.xstrip2_xr5c3_q)={vdd} v(xcore.xstrip2_xr5c3_qb)=0
.ic v(xcore.xstrip2_xr6c0_q)={vdd} v(xcore.xstrip2_xr6c0_qb)=0
.ic v(xcore.xstrip2_xr6c1_q)={vdd} v(xcore.xstrip2_xr6c1_qb)=0
.ic v(xcore.xstrip2_xr6c2_q)={vdd} v(xcore.xstrip2_xr6c2_qb)=0
.ic v(xcore.xstrip2_xr6c3_q)={vdd} v(xcore.xstrip2_xr6c3_qb)=0
.ic v(xcore.xstrip2_xr7c0_q)={vdd} v(xcore.xstrip2_xr7c0_qb)=0
.ic v(xcore.xstrip2_xr7c1_q)={vdd} v(xcore.xstrip2_xr7c1_qb)=0
.ic v(xcore.xstrip2_xr7c2_q)={vdd} v(xcore.xstrip2_xr7c2_qb)=0
.ic v(xcore.xstrip2_xr7c3_q)={vdd} v(xcore.xstrip2_xr7c3_qb)=0
.ic v(xcore.xstrip2_xr8c0_q)={vdd} v(xcore.xstrip2_xr8c0_qb)=0
.ic v(xcore.xstrip2_xr8c1_q)={vdd} v(xcore.xstrip2_xr8c1_qb)=0
.ic v(xcore.xstrip2_xr8c2_q)={vdd} v(xcore.xstrip2_xr8c2_qb)=0
.ic v(xcore.xstrip2_xr8c3_q)={vdd} v(xcore.xstrip2_xr8c3_qb)=0
.ic v(xcore.xstrip2_xr9c0_q)={vdd} v(xcore.xstrip2_xr9c0_qb)=0
.ic v(xcore.xstrip2_xr9c1_q)={vdd} v(xcore.xstrip2_xr9c1_qb)=0
.ic v(xcore.xstrip2_xr9c2_q)={vdd} v(xcore.xstrip2_xr9c2_qb)=0
.ic v(xcore.xstrip2_xr9c3_q)={vdd} v(xcore.xstrip2_xr9c3_qb)=0
.ic v(xcore.xstrip2_xr10c0_q)={vdd} v(xcore.xstrip2_xr10c0_qb)=0
.ic v(xcore.xstrip2_xr10c1_q)={vdd} v(xcore.xstrip2_xr10c1_qb)=0
.ic v(xcore.xstrip2_xr10c2_q)={vdd} v(xcore.xstrip2_xr10c2_qb)=0
.ic v(xcore.xstrip2_xr10c3_q)={vdd} v(xcore.xstrip2_xr10c3_qb)=0
.ic v(xcore.xstrip2_xr11c0_q)={vdd} v(xcore.xstrip2_xr11c0_qb)=0
.ic v(xcore.xstrip2_xr11c1_q)={vdd} v(xcore.xstrip2_xr11c1_qb)=0
.ic v(xcore.xstrip2_xr11c2_q)={vdd} v(xcore.xstrip2_xr11c2_qb)=0
.ic v(xcore.xstrip2_xr11c3_q)={vdd} v(xcore.xstrip2_xr11c3_qb)=0
.ic v(xcore.xstrip2_xr12c0_q)={vdd} v(xcore.xstrip2_xr12c0_qb)=0
.ic v(xcore.xstrip2_xr12c1_q)={vdd} v(xcore.xstrip2_xr12c1_qb)=0
.ic v(xcore.xstrip2_xr12c2_q)={vdd} v(xcore.xstrip2_xr12c2_qb)=0
.ic v(xcore.xstrip2_xr12c3_q)={vdd} v(xcore.xstrip2_xr12c3_qb)=0
.ic v(xcore.xstrip2_xr13c0_q)={vdd} v(xcore.xstrip2_xr13c0_qb)=0
.ic v(xcore.xstrip2_xr13c1_q)={vdd} v(xcore.xstrip2_xr13c1_qb)=0
.ic v(xcore.xstrip2_xr13c2_q)={vdd} v(xcore.xstrip2_xr13c2_qb)=0
.ic v(xcore.xstrip2_xr13c3_q)={vdd} v(xcore.xstrip2_xr13c3_qb)=0
.ic v(xcore.xstrip2_xr14c0_q)={vdd} v(xcore.xstrip2_xr14c0_qb)=0
.ic v(xcore.xstrip2_xr14c1_q)={vdd} v(xcore.xstrip2_xr14c1_qb)=0
.ic v(xcore.xstrip2_xr14c2_q)={vdd} v(xcore.xstrip2_xr14c2_qb)=0
.ic v(xcore.xstrip2_xr14c3_q)={vdd} v(xcore.xstrip2_xr14c3_qb)=0
.ic v(xcore.xstrip2_xr15c0_q)=0 v(xcore.xstrip2_xr15c0_qb)={vdd}
.ic v(xcore.xstrip2_xr15c1_q)=0 v(xcore.xstrip2_xr15c1_qb)={vdd}
.ic v(xcore.xstrip2_xr15c2_q)=0 v(xcore.xstrip2_xr15c2_qb)={vdd}
.ic v(xcore.xstrip2_xr15c3_q)=0 v(xcore.xstrip2_xr15c3_qb)={vdd}
.ic v(xcore.xstrip3_xr0c0_q)={vdd} v(xcore.xstrip3_xr0c0_qb)=0
.ic v(xcore.xstrip3_xr0c1_q)={vdd} v(xcore.xstrip3_xr0c1_qb)=0
.ic v(xcore.xstrip3_xr0c2_q)={vdd} v(xcore.xstrip3_xr0c2_qb)=0
.ic v(xcore.xstrip3_xr0c3_q)={vdd} v(xcore.xstrip3_xr0c3_qb)=0
.ic v(xcore.xstrip3_xr1c0_q)={vdd} v(xcore.xstrip3_xr1c0_qb)=0
.ic v(xcore.xstrip3_xr1c1_q)={vdd} v(xcore.xstrip3_xr1c1_qb)=0
.ic v(xcore.xstrip3_xr1c2_q)={vdd} v(xcore.xstrip3_xr1c2_qb)=0
.ic v(xcore.xstrip3_xr1c3_q)={vdd} v(xcore.xstrip3_xr1c3_qb)=0
.ic v(xcore.xstrip3_xr2c0_q)={vdd} v(xcore.xstrip3_xr2c0_qb)=0
.ic v(xcore.xstrip3_xr2c1_q)={vdd} v(xcore.xstrip3_xr2c1_qb)=0
.ic v(xcore.xstrip3_xr2c2_q)={vdd} v(xcore.xstrip3_xr2c2_qb)=0
.ic v(xcore.xstrip3_xr2c3_q)={vdd} v(xcore.xstrip3_xr2c3_qb)=0
.ic v(xcore.xstrip3_xr3c0_q)={vdd} v(xcore.xstrip3_xr3c0_qb)=0
.ic v(xcore.xstrip3_xr3c1_q)={vdd} v(xcore.xstrip3_xr3c1_qb)=0
.ic v(xcore.xstrip3_xr3c2_q)={vdd} v(xcore.xstrip3_xr3c2_qb)=0
.ic v(xcore.xstrip3_xr3c3_q)={vdd} v(xcore.xstrip3_xr3c3_qb)=0
.ic v(xcore.xstrip3_xr4c0_q)={vdd} v(xcore.xstrip3_xr4c0_qb)=0
.ic v(xcore.xstrip3_xr4c1_q)={vdd} v(xcore.xstrip3_xr4c1_qb)=0
.ic v(xcore.xstrip3_xr4c2_q)={vdd} v(xcore.xstrip3_xr4c2_qb)=0
.ic v(xcore.xstrip3_xr4c3_q)={vdd} v(xcore.xstrip3_xr4c3_qb)=0
.ic v(xcore.xstrip3_xr5c0_q)={vdd} v(xcore.xstrip3_xr5c0_qb)=0
.ic v(xcore.xstrip3_xr5c1_q)={vdd} v(xcore.xstrip3_xr5c1_qb)=0
.ic v(xcore.xstrip3_xr5c2_q)={vdd} v(xcore.xstrip3_xr5c2_qb)=0
.ic v(xcore.xstrip3_xr5c3_q)={vdd} v(xcore.xstrip3_xr5c3_qb)=0
.ic v(xcore.xstrip3_xr6c0_q)={vdd} v(xcore.xstrip3_xr6c0_qb)=0
.ic v(xcore.xstrip3_xr6c1_q)={vdd} v(xcore.xstrip3_xr6c1_qb)=0
.ic v(xcore.xstrip3_xr6c2_q)={vdd} v(xcore.xstrip3_xr6c2_qb)=0
.ic v(xcore.xstrip3_xr6c3_q)={vdd} v(xcore.xstrip3_xr6c3_qb)=0
.ic v(xcore.xstrip3_xr7c0_q)={vdd} v(xcore.xstrip3_xr7c0_qb)=0
.ic v(xcore.xstrip3_xr7c1_q)={vdd} v(xcore.xstrip3_xr7c1_qb)=0
.ic v(xcore.xstrip3_xr7c2_q)={vdd} v(xcore.xstrip3_xr7c2_qb)=0
.ic v(xcore.xstrip3_xr7c3_q)={vdd} v(xcore.xstrip3_xr7c3_qb)=0
.ic v(xcore.xstrip3_xr8c0_q)={vdd} v(xcore.xstrip3_xr8c0_qb)=0
.ic v(xcore.xstrip3_xr8c1_q)={vdd} v(xcore.xstrip3_xr8c1_qb)=0
.ic v(xcore.xstrip3_xr8c2_q)={vdd} v(xcore.xstrip3_xr8c2_qb)=0
.ic v(xcore.xstrip3_xr8c3_q)={vdd} v(xcore.xstrip3_xr8c3_qb)=0
.ic v(xcore.xstrip3_xr9c0_q)={vdd} v(xcore.xstrip3_xr9c0_qb)=0
.ic v(xcore.xstrip3_xr9c1_q)={vdd} v(xcore.xstrip3_xr9c1_qb)=0
.ic v(xcore.xstrip3_xr9c2_q)={vdd} v(xcore.xstrip3_xr9c2_qb)=0
.ic v(xcore.xstrip3_xr9c3_q)={vdd} v(xcore.xstrip3_xr9c3_qb)=0
.ic v(xcore.xstrip3_xr10c0_q)={vdd} v(xcore.xstrip3_xr10c0_qb)=0
.ic v(xcore.xstrip3_xr10c1_q)={vdd} v(xcore.xstrip3_xr10c1_qb)=0
.ic v(xcore.xstrip3_xr10c2_q)={vdd} v(xcore.xstrip3_xr10c2_qb)=0
.ic v(xcore.xstrip3_xr10c3_q)={vdd} v(xcore.xstrip3_xr10c3_qb)=0
.ic v(xcore.xstrip3_xr11c0_q)={vdd} v(xcore.xstrip3_xr11c0_qb)=0
.ic v(xcore.xstrip3_xr11c1_q)={vdd} v(xcore.xstrip3_xr11c1_qb)=0
.ic v(xcore.xstrip3_xr11c2_q)={vdd} v(xcore.xstrip3_xr11c2_qb)=0
.ic v(xcore.xstrip3_xr11c3_q)={vdd} v(xcore.xstrip3_xr11c3_qb)=0
.ic v(xcore.xstrip3_xr12c0_q)={vdd} v(xcore.xstrip3_xr12c0_qb)=0
.ic v(xcore.xstrip3_xr12c1_q)={vdd} v(xcore.xstrip3_xr12c1_qb)=0
.ic v(xcore.xstrip3_xr12c2_q)={vdd} v(xcore.xstrip3_xr12c2_qb)=0
.ic v(xcore.xstrip3_xr12c3_q)={vdd} v(xcore.xstrip3_xr12c3_qb)=0
.ic v(xcore.xstrip3_xr13c0_q)={vdd} v(xcore.xstrip3_xr13c0_qb)=0
.ic v(xcore.xstrip3_xr13c1_q)={vdd} v(xcore.xstrip3_xr13c1_qb)=0
.ic v(xcore.xstrip3_xr13c2_q)={vdd} v(xcore.xstrip3_xr13c2_qb)=0
.ic v(xcore.xstrip3_xr13c3_q)={vdd} v(xcore.xstrip3_xr13c3_qb)=0
.ic v(xcore.xstrip3_xr14c0_q)={vdd} v(xcore.xstrip3_xr14c0_qb)=0
.ic v(xcore.xstrip3_xr14c1_q)={vdd} v(xcore.xstrip3_xr14c1_qb)=0
.ic v(xcore.xstrip3_xr14c2_q)={vdd} v(xcore.xstrip3_xr14c2_qb)=0
.ic v(xcore.xstrip3_xr14c3_q)={vdd} v(xcore.xstrip3_xr14c3_qb)=0
.ic v(xcore.xstrip3_xr15c0_q)=0 v(xcore.xstrip3_xr15c0_qb)={vdd}
.ic v(xcore.xstrip3_xr15c1_q)=0 v(xcore.xstrip3_xr15c1_qb)={vdd}
.ic v(xcore.xstrip3_xr15c2_q)=0 v(xcore.xstrip3_xr15c2_qb)={vdd}
.ic v(xcore.xstrip3_xr15c3_q)=0 v(xcore.xstrip3_xr15c3_qb)={vdd}

* bitlines start precharged
.ic v(xcore.bl0)={vdd} v(xcore.blb0)={vdd}
.ic v(xcore.bl1)={vdd} v(xcore.blb1)={vdd}
.ic v(xcore.bl2)={vdd} v(xcore.blb2)={vdd}
.ic v(xcore.bl3)={vdd} v(xcore.blb3)={vdd}
.ic v(xcore.bl4)={vdd} v(xcore.blb4)={vdd}
.ic v(xcore.bl5)={vdd} v(xcore.blb5)={vdd}
.ic v(xcore.bl6)={vdd} v(xcore.blb6)={vdd}
.ic v(xcore.bl7)={vdd} v(xcore.blb7)={vdd}
.ic v(xcore.bl8)={vdd} v(xcore.blb8)={vdd}
.ic v(xcore.bl9)={vdd} v(xcore.blb9)={vdd}
.ic v(xcore.bl10)={vdd} v(xcore.blb10)={vdd}
.ic v(xcore.bl11)={vdd} v(xcore.blb11)={vdd}
.ic v(xcore.bl12)={vdd} v(xcore.blb12)={vdd}
.ic v(xcore.bl13)={vdd} v(xcore.blb13)={vdd}
.ic v(xcore.bl14)={vdd} v(xcore.blb14)={vdd}
.ic v(xcore.bl15)={vdd} v(xcore.blb15)={vdd}

.save v(xcore.bl15) v(xcore.blb15) v(wl15) v(sae)
* steps of at most 5 ps through the read
.tran 5p 2.5n uic
.meas tran t_wl when v(wl15)='vdd/2' rise=1
.meas tran t_sae when v(sae)='vdd/2' rise=1 td=1n
.meas tran vbl find v(xcore.bl15) when v(sae)='vdd/2' rise=1 td=1n
.meas tran vblb find v(xcore.blb15) when v(sae)='vdd/2' rise=1 td=1n
.meas tran far_split_mv param='(vblb-vbl)*1000'
.meas tran wl_to_sae_ns param='(t_sae-t_wl)*1e9'
.end
