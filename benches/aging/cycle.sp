* Sense amplifier cycles on the read path
* Fields in at-signs are filled in by the duty-factor measurement before the run.
.include "@HEADER@"
.include "@NETLIST@"
@INCLUDES@

* cycle timing
* VDDP powers up from 0, an idle edge follows at half a period, and the
* measured edge at one and a half periods reads the farthest cell or stays
* idle. The macro's own control, replica path and SAE time every cycle.
.param period=@PERIOD@

* one read path with the amplifier on its farthest column; read=0 makes the measured cycle idle
* The offset sources add a stated input offset of the amplifier to BL or BLB.
.subckt zam_aging_cycle VDD VSS params: read=1 offsetbl=0 offsetblb=0
xcore CLK CE WE A A A A VSS PD VDD VSS BL12 BL13 BL14 BL BLB12 BLB13 BLB14 BLB PCHB WDEN SAE DQ HOLD VDDP
+ zam_readcore
* the strip's other three columns, precharged as in the slice
XPRE12 BL12 BLB12 PCHB VDDP zam_precharge
XPRE13 BL13 BLB13 PCHB VDDP zam_precharge
XPRE14 BL14 BLB14 PCHB VDDP zam_precharge
XPRE BL BLB PCHB VDDP zam_precharge
XWD BL BLB WDEN DQ VDDP VSS zam_wdrv
VOSBL BLSA BL {offsetbl}
VOSBLB BLBSA BLB {offsetblb}
XSA BLSA BLBSA SAE Q QB VDDP VSS @SA@
XDOUT QB Q QOUT HOLD VDDP VSS zam_dout
CQ QOUT VSS 10f

* inputs through 500 ohm, from always-on logic
VCLK clksource VSS pulse(0 {vdd} {period/2} 0.1n 0.1n {period/2-0.1n} {period})
RCLK clksource CLK 500
VCE cesource VSS pwl(0 0 {period/2+2n} 0 {period/2+2.1n} {read*vdd})
RCE cesource CE 500
VA asource VSS {vdd}
RA asource A 500
RWE VSS WE 500
RPD VSS PD 500
.ends

@INSTANCES@
VDD vdd 0 {vdd}

* initial state
* Without it the output driver's keeper and the bitcells would start at
* their metastable points. Row 15 holds the data read in all four columns of the
* strip; the other rows hold its inverse, so their leakage works against the read.
@INITIAL@

* only the vectors that the duty-factor measurement reads
.save @VECTORS@

.control
tran 10p @STOP@ 0 @MAXSTEP@ uic
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ @VECTORS@
.endc
.end
