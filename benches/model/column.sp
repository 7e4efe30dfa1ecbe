* Column and slice of the model
* The last drawn strip (the farthest column and its neighbours), the slice and the output driver, with
* PCHB, the wordlines of rows 14 and 15 and SAE driven at the edges that the
* control block gave. Each read's SAE comes a set delay after its wordline,
* so the reads give the bitline split and the sense delay at two splits.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/zam_readpath_loads.spice"
.param vsupply=@VSUPPLY@

* supplies: VDDP through the header
vdd vdd 0 {vsupply}
vss vss 0 0
rpd vss pd 500
xheader pd vddp hold holdb vdd vss zam_header

* control edges through 100 ohm, a driver's output resistance
@SOURCES@
rpchb pchb_src pchb 100
rwl14 wl14_src wl14 100
rwl15 wl15_src wl15 100
rsae sae_src sae 100

* the last strip: row 15 holds 0, row 14 holds 1, the others hold 1, in all four columns
xstrip bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl14 wl15
+ vss vdd vss zam_strip4
* gate loads of the other twelve cells of rows 14 and 15, and the other strips' wiring
xrow14c0 vddp vddp wl14 vdd vss zam_bitcell
xrow14c1 vddp vddp wl14 vdd vss zam_bitcell
xrow14c2 vddp vddp wl14 vdd vss zam_bitcell
xrow14c3 vddp vddp wl14 vdd vss zam_bitcell
xrow14c4 vddp vddp wl14 vdd vss zam_bitcell
xrow14c5 vddp vddp wl14 vdd vss zam_bitcell
xrow14c6 vddp vddp wl14 vdd vss zam_bitcell
xrow14c7 vddp vddp wl14 vdd vss zam_bitcell
xrow14c8 vddp vddp wl14 vdd vss zam_bitcell
xrow14c9 vddp vddp wl14 vdd vss zam_bitcell
xrow14c10 vddp vddp wl14 vdd vss zam_bitcell
xrow14c11 vddp vddp wl14 vdd vss zam_bitcell
xrow15c0 vddp vddp wl15 vdd vss zam_bitcell
xrow15c1 vddp vddp wl15 vdd vss zam_bitcell
xrow15c2 vddp vddp wl15 vdd vss zam_bitcell
xrow15c3 vddp vddp wl15 vdd vss zam_bitcell
xrow15c4 vddp vddp wl15 vdd vss zam_bitcell
xrow15c5 vddp vddp wl15 vdd vss zam_bitcell
xrow15c6 vddp vddp wl15 vdd vss zam_bitcell
xrow15c7 vddp vddp wl15 vdd vss zam_bitcell
xrow15c8 vddp vddp wl15 vdd vss zam_bitcell
xrow15c9 vddp vddp wl15 vdd vss zam_bitcell
xrow15c10 vddp vddp wl15 vdd vss zam_bitcell
xrow15c11 vddp vddp wl15 vdd vss zam_bitcell
xloads14 wl14 vss vss vss vss vss zam_readpath_loads
xloads15 wl15 vss vss vss vss vss zam_readpath_loads

* slice and the output driver
xslice bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vss vss vss vss clearb12 clearb13 clearb14 clearb15 setb12 setb13 setb14 setb15
+ pchb vss sae vddp vss zam_slice4
xdout setb15 clearb15 q15 hold vddp vss zam_dout
cq15 q15 vss 10f

* cells start at their data
@INITIAL@

.save v(sae) v(bl15) v(blb15) v(setb15) v(clearb15) v(q15)
.tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(sae) v(bl15) v(blb15) v(setb15) v(clearb15) v(q15)
.endc
.end
