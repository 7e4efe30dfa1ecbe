* Column and slice of the model
* The farthest column's 16 cells, the slice and the output driver, with
* PCHB, the wordlines of rows 14 and 15 and SAE driven at the edges that the
* control block gave. Each read's SAE comes a set delay after its wordline,
* so the reads give the bitline split and the sense delay at two splits.
.include "@HEADER@"
.include "@NETLIST@"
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

* column 15: row 15 holds 0, row 14 holds 1, the others hold 1
xfar bl15 blb15 wl15 vdd vss zam_bitcell
xnear bl15 blb15 wl14 vdd vss zam_bitcell
xcol0 bl15 blb15 vss vdd vss zam_bitcell
xcol1 bl15 blb15 vss vdd vss zam_bitcell
xcol2 bl15 blb15 vss vdd vss zam_bitcell
xcol3 bl15 blb15 vss vdd vss zam_bitcell
xcol4 bl15 blb15 vss vdd vss zam_bitcell
xcol5 bl15 blb15 vss vdd vss zam_bitcell
xcol6 bl15 blb15 vss vdd vss zam_bitcell
xcol7 bl15 blb15 vss vdd vss zam_bitcell
xcol8 bl15 blb15 vss vdd vss zam_bitcell
xcol9 bl15 blb15 vss vdd vss zam_bitcell
xcol10 bl15 blb15 vss vdd vss zam_bitcell
xcol11 bl15 blb15 vss vdd vss zam_bitcell
xcol12 bl15 blb15 vss vdd vss zam_bitcell
xcol13 bl15 blb15 vss vdd vss zam_bitcell
cbl15 bl15 vss 6f
cblb15 blb15 vss 6f
* wordline loads of the other 15 cells of rows 14 and 15
cwl14 wl14 vss 8f
cwl15 wl15 vss 8f

* slice, the other three columns on precharged bitlines, and the output driver
xslice bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vss vss vss vss qb12 qb13 qb14 qb15 pchb vss sae vddp vss zam_slice4
cbl12 bl12 vss 6f
cbl13 bl13 vss 6f
cbl14 bl14 vss 6f
cblb12 blb12 vss 6f
cblb13 blb13 vss 6f
cblb14 blb14 vss 6f
xdout qb15 q15 hold vddp vss zam_dout
cq15 q15 vss 10f

* cells start at their data
.ic v(xfar.q)=0 v(xfar.qb)={vsupply} v(xnear.q)={vsupply} v(xnear.qb)=0
@INITIAL@

.save v(sae) v(bl15) v(blb15) v(qb15)
.tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(sae) v(bl15) v(blb15) v(qb15)
.endc
.end
