* Bitline and wordline capacitance of the strip

* Every bitline sits at vdd, the precharged level, and every wordline at 0;
* a capacitance is the imaginary part of a net's admittance at 100 MHz, with
* every other net held at AC ground. BL3 and BLB3 are the column that the
* slice's column 3 sees at the strip's bottom edge.
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd vss zam_strip4
VDD vdd 0 {vdd}
VSS vss 0 0
VBL0 bl0 0 {vdd}
VBL1 bl1 0 {vdd}
VBL2 bl2 0 {vdd}
VBL3 bl3 0 dc {vdd} ac 1
VBLB0 blb0 0 {vdd}
VBLB1 blb1 0 {vdd}
VBLB2 blb2 0 {vdd}
VBLB3 blb3 0 dc {vdd} ac 0
VWL0 wl0 0 0
VWL1 wl1 0 0
VWL2 wl2 0 0
VWL3 wl3 0 0
VWL4 wl4 0 0
VWL5 wl5 0 0
VWL6 wl6 0 0
VWL7 wl7 0 0
VWL8 wl8 0 0
VWL9 wl9 0 0
VWL10 wl10 0 0
VWL11 wl11 0 0
VWL12 wl12 0 0
VWL13 wl13 0 0
VWL14 wl14 0 0
VWL15 wl15 0 dc 0 ac 0
VRWL rwl 0 dc 0 ac 0

* cells in a checkerboard, so that no cell starts at its metastable point;
* 1.6 V is a guess under the lowest supply, which the operating point replaces.
* The dummy row's cells have no named nodes in the extraction; their pass
* gates are off and their outer terminals open, so their state moves no bitline.
.nodeset v(xdut.xr0c0_q)=0 v(xdut.xr0c0_qb)=1.6 v(xdut.xr0c1_q)=1.6 v(xdut.xr0c1_qb)=0 v(xdut.xr0c2_q)=0 v(xdut.xr0c2_qb)=1.6 v(xdut.xr0c3_q)=1.6 v(xdut.xr0c3_qb)=0
.nodeset v(xdut.xr1c0_q)=1.6 v(xdut.xr1c0_qb)=0 v(xdut.xr1c1_q)=0 v(xdut.xr1c1_qb)=1.6 v(xdut.xr1c2_q)=1.6 v(xdut.xr1c2_qb)=0 v(xdut.xr1c3_q)=0 v(xdut.xr1c3_qb)=1.6
.nodeset v(xdut.xr2c0_q)=0 v(xdut.xr2c0_qb)=1.6 v(xdut.xr2c1_q)=1.6 v(xdut.xr2c1_qb)=0 v(xdut.xr2c2_q)=0 v(xdut.xr2c2_qb)=1.6 v(xdut.xr2c3_q)=1.6 v(xdut.xr2c3_qb)=0
.nodeset v(xdut.xr3c0_q)=1.6 v(xdut.xr3c0_qb)=0 v(xdut.xr3c1_q)=0 v(xdut.xr3c1_qb)=1.6 v(xdut.xr3c2_q)=1.6 v(xdut.xr3c2_qb)=0 v(xdut.xr3c3_q)=0 v(xdut.xr3c3_qb)=1.6
.nodeset v(xdut.xr4c0_q)=0 v(xdut.xr4c0_qb)=1.6 v(xdut.xr4c1_q)=1.6 v(xdut.xr4c1_qb)=0 v(xdut.xr4c2_q)=0 v(xdut.xr4c2_qb)=1.6 v(xdut.xr4c3_q)=1.6 v(xdut.xr4c3_qb)=0
.nodeset v(xdut.xr5c0_q)=1.6 v(xdut.xr5c0_qb)=0 v(xdut.xr5c1_q)=0 v(xdut.xr5c1_qb)=1.6 v(xdut.xr5c2_q)=1.6 v(xdut.xr5c2_qb)=0 v(xdut.xr5c3_q)=0 v(xdut.xr5c3_qb)=1.6
.nodeset v(xdut.xr6c0_q)=0 v(xdut.xr6c0_qb)=1.6 v(xdut.xr6c1_q)=1.6 v(xdut.xr6c1_qb)=0 v(xdut.xr6c2_q)=0 v(xdut.xr6c2_qb)=1.6 v(xdut.xr6c3_q)=1.6 v(xdut.xr6c3_qb)=0
.nodeset v(xdut.xr7c0_q)=1.6 v(xdut.xr7c0_qb)=0 v(xdut.xr7c1_q)=0 v(xdut.xr7c1_qb)=1.6 v(xdut.xr7c2_q)=1.6 v(xdut.xr7c2_qb)=0 v(xdut.xr7c3_q)=0 v(xdut.xr7c3_qb)=1.6
.nodeset v(xdut.xr8c0_q)=0 v(xdut.xr8c0_qb)=1.6 v(xdut.xr8c1_q)=1.6 v(xdut.xr8c1_qb)=0 v(xdut.xr8c2_q)=0 v(xdut.xr8c2_qb)=1.6 v(xdut.xr8c3_q)=1.6 v(xdut.xr8c3_qb)=0
.nodeset v(xdut.xr9c0_q)=1.6 v(xdut.xr9c0_qb)=0 v(xdut.xr9c1_q)=0 v(xdut.xr9c1_qb)=1.6 v(xdut.xr9c2_q)=1.6 v(xdut.xr9c2_qb)=0 v(xdut.xr9c3_q)=0 v(xdut.xr9c3_qb)=1.6
.nodeset v(xdut.xr10c0_q)=0 v(xdut.xr10c0_qb)=1.6 v(xdut.xr10c1_q)=1.6 v(xdut.xr10c1_qb)=0 v(xdut.xr10c2_q)=0 v(xdut.xr10c2_qb)=1.6 v(xdut.xr10c3_q)=1.6 v(xdut.xr10c3_qb)=0
.nodeset v(xdut.xr11c0_q)=1.6 v(xdut.xr11c0_qb)=0 v(xdut.xr11c1_q)=0 v(xdut.xr11c1_qb)=1.6 v(xdut.xr11c2_q)=1.6 v(xdut.xr11c2_qb)=0 v(xdut.xr11c3_q)=0 v(xdut.xr11c3_qb)=1.6
.nodeset v(xdut.xr12c0_q)=0 v(xdut.xr12c0_qb)=1.6 v(xdut.xr12c1_q)=1.6 v(xdut.xr12c1_qb)=0 v(xdut.xr12c2_q)=0 v(xdut.xr12c2_qb)=1.6 v(xdut.xr12c3_q)=1.6 v(xdut.xr12c3_qb)=0
.nodeset v(xdut.xr13c0_q)=1.6 v(xdut.xr13c0_qb)=0 v(xdut.xr13c1_q)=0 v(xdut.xr13c1_qb)=1.6 v(xdut.xr13c2_q)=1.6 v(xdut.xr13c2_qb)=0 v(xdut.xr13c3_q)=0 v(xdut.xr13c3_qb)=1.6
.nodeset v(xdut.xr14c0_q)=0 v(xdut.xr14c0_qb)=1.6 v(xdut.xr14c1_q)=1.6 v(xdut.xr14c1_qb)=0 v(xdut.xr14c2_q)=0 v(xdut.xr14c2_qb)=1.6 v(xdut.xr14c3_q)=1.6 v(xdut.xr14c3_qb)=0
.nodeset v(xdut.xr15c0_q)=1.6 v(xdut.xr15c0_qb)=0 v(xdut.xr15c1_q)=0 v(xdut.xr15c1_qb)=1.6 v(xdut.xr15c2_q)=1.6 v(xdut.xr15c2_qb)=0 v(xdut.xr15c3_q)=0 v(xdut.xr15c3_qb)=1.6

.control
ac lin 1 100meg 100meg
let c = -imag(i(vbl3)) / (2 * pi * 100e6)
let bl3_ff = c * 1e15
echo bl3_ff = $&bl3_ff
alter vbl3 ac = 0
alter vblb3 ac = 1
ac lin 1 100meg 100meg
let c = -imag(i(vblb3)) / (2 * pi * 100e6)
let blb3_ff = c * 1e15
echo blb3_ff = $&blb3_ff
alter vblb3 ac = 0
alter vwl15 ac = 1
ac lin 1 100meg 100meg
let c = -imag(i(vwl15)) / (2 * pi * 100e6)
let wl15_ff = c * 1e15
echo wl15_ff = $&wl15_ff
alter vwl15 ac = 0
alter vrwl ac = 1
ac lin 1 100meg 100meg
let c = -imag(i(vrwl)) / (2 * pi * 100e6)
let rwl_ff = c * 1e15
echo rwl_ff = $&rwl_ff
.endc
.end
