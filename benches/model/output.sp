* Output driver of the model
* Two drivers, into 10 fF and 30 fF, driven by the slice's output edge.
.include "@HEADER@"
.include "@NETLIST@"
.param vsupply=@VSUPPLY@

* supplies: VDDP through the header
vdd vdd 0 {vsupply}
vss vss 0 0
rpd vss pd 500
xheader pd vddp hold holdb vdd vss zam_header

* slice output edges through 100 ohm: QB rises at 10 ns and falls at 20 ns
vdatab datab_src 0 pwl(0 0 @RISE_START@ 0 @RISE_END@ {vsupply} @FALL_START@ {vsupply} @FALL_END@ 0)
rdatab datab_src datab 100

* drivers and their loads
xlight datab qlight hold vddp vss zam_dout
clight qlight vss @LIGHT@
xheavy datab qheavy hold vddp vss zam_dout
cheavy qheavy vss @HEAVY@

.save v(datab) v(qlight) v(qheavy)
.tran 2p 30n 0 20p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(datab) v(qlight) v(qheavy)
.endc
.end
