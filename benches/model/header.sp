* Header of the model
* PD falls at 5 ns after a power-down, and HOLD falls once VDDP is up. VDDP
* carries 4.1 pF, the charge that the macro drew from VDD in the 20 ns after
* PD fell in the wake bench (6.68 pC at ss, -20 C) over 1.62 V; it holds the
* bitlines, the periphery's gates and their crowbar currents.
.include "@HEADER@"
.include "@NETLIST@"
.param vsupply=@VSUPPLY@

* supplies
vdd vdd 0 {vsupply}
vss vss 0 0

* PD through 500 ohm
vpd pd_src 0 pwl(0 {vsupply} 5n {vsupply} 5.1n 0)
rpd pd_src pd 500

* header and its load
xheader pd vddp hold holdb vdd vss zam_header
cvddp vddp vss 4.1p

* header at its power-down levels
.ic v(xheader.pdb)=0 v(xheader.pdon)={vsupply} v(xheader.gate)={vsupply} v(hold)={vsupply} v(holdb)=0 v(vddp)=0 v(pd)={vsupply}

.save v(pd) v(hold) v(vddp)
.tran 10p 40n 0 50p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(pd) v(hold) v(vddp)
.endc
.end
