* Hold of PD after an access edge, on the read path
* Fields in at-signs are filled in by zamsense.setup_hold before the run.
.include "@HEADER@"
.include "@NETLIST@"
@INCLUDES@

VDD vdd 0 {vdd}

* step pacing
* Breakpoints every 250 ps across the VDDP ramp, every 50 ps through the
* first read and the write, and every 20 ps for 3 ns after the last edge,
* under a largest step of 0.5 ns elsewhere.
@PACING@

* copies of the read path, each with its sources through 500 ohm
* A copy reads the farthest cell, writes the other value into it and reads
* that back, so Q must move on the last read. PD rises after the last edge.
@COPIES@

* initial state
@INITIAL@

.control
save @VECTORS@
tran 10p @STOP@ 0 @MAXSTEP@ uic
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ @VECTORS@
.endc
.end
