* Replica bitline capacitance of the replica column alone

* RBL and RBLB at vdd, the precharged level, every wordline and RWL at 0; a
* capacitance is the imaginary part of a net's admittance at 100 MHz, with
* every other net at AC ground. The dummy slice column under the column adds
* its own; a data bitline of the strip is measured the same way in
* bitline_cap. RWL's and WL15's parts in the column are figures for the
* wordlines' totals across the core.
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb vdd vss
+ zam_replica_column
VDD vdd 0 {vdd}
VSS vss 0 0
VRBL rbl 0 dc {vdd} ac 1
VRBLB rblb 0 {vdd}
VRWL rwl 0 dc 0 ac 0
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
* The dummy row's cell has no named nodes in the extraction; its pass gates
* are off and its outer terminals open, so its state moves no bitline.

.control
ac lin 1 100meg 100meg
let c = -imag(i(vrbl)) / (2 * pi * 100e6)
let rbl_ff = c * 1e15
echo rbl_ff = $&rbl_ff
alter vrbl ac = 0
alter vrwl ac = 1
ac lin 1 100meg 100meg
let c = -imag(i(vrwl)) / (2 * pi * 100e6)
let rwl_ff = c * 1e15
echo rwl_ff = $&rwl_ff
alter vrwl ac = 0
alter vwl15 ac = 1
ac lin 1 100meg 100meg
let c = -imag(i(vwl15)) / (2 * pi * 100e6)
let wl15_ff = c * 1e15
echo wl15_ff = $&wl15_ff
.endc
.end
