* Sense amplifier read and idle cycles in the column
* Fields in at-signs are filled in by the duty-factor measurement before the run.
.include "@HEADER@"
.include "@NETLIST@"
.include "@COLUMN@"
@INCLUDES@

* cycle timing
* Each column runs two cycles: a read of row 14, which holds the value read
* most often, then the measured cycle, a read of row 15 or an idle cycle. The
* first cycle sets the SR latch and the slow inner nodes as a typical previous
* cycle leaves them. Times are from the start of a cycle; edges are 100 ps.
* Sense enable starts 50 ps after the wordline: at ss, 1.62 V, -20 C the
* farthest cell has split the bitlines by about 150 mV when sense enable
* crosses VDD/2.
.param period=@PERIOD@
.param edge=100p
.param precharge_off=0.2n
.param wordline_on=0.5n
.param enable_on=0.55n
.param wordline_off=1.2n
.param enable_off={period/2}
.param precharge_on={period/2+0.2n}
.param drive=200

* one column with its drivers; read=0 makes the measured cycle idle
.subckt zam_aging_cycle VDD VDDP VSS params: read=1
XCOL BL BLB WL14 WL15 VDD VSS zam_aging_column
XPRE BL BLB PCHB VDDP zam_precharge
XSA BL BLB SAE Q QB VDDP VSS @SA@
* precharge off while reading
VPCHB pchbdrive VSS pwl(0 0 {precharge_off} 0 {precharge_off+edge} {vdd} {precharge_on} {vdd} {precharge_on+edge} 0
+ {period+precharge_off} 0 {period+precharge_off+edge} {read*vdd} {period+precharge_on} {read*vdd} {period+precharge_on+edge} 0)
RPCHB pchbdrive PCHB {drive}
* wordlines
VWL14 wl14drive VSS pwl(0 0 {wordline_on} 0 {wordline_on+edge} {vdd} {wordline_off} {vdd} {wordline_off+edge} 0)
RWL14 wl14drive WL14 {drive}
VWL15 wl15drive VSS pwl(0 0 {period+wordline_on} 0 {period+wordline_on+edge} {read*vdd} {period+wordline_off} {read*vdd}
+ {period+wordline_off+edge} 0)
RWL15 wl15drive WL15 {drive}
* sense enable
VSAE saedrive VSS pwl(0 0 {enable_on} 0 {enable_on+edge} {vdd} {enable_off} {vdd} {enable_off+edge} 0
+ {period+enable_on} 0 {period+enable_on+edge} {read*vdd} {period+enable_off} {read*vdd} {period+enable_off+edge} 0)
RSAE saedrive SAE {drive}
.ends

* supplies
VDDP vddp 0 {vdd}
VDDA vdda 0 {vdd}

* measured cycles
XREAD0 vdda vddp 0 zam_aging_cycle read=1
XREAD1 vdda vddp 0 zam_aging_cycle read=1
XIDLE vdda vddp 0 zam_aging_cycle read=0

* initial state
* Without it the SR latch and the bitcells would start at their metastable
* points. Rows 0 to 13 hold the inverse of row 15, so their leakage works
* against the read.
@INITIAL@

.control
tran 10p @STOP@ 0 @MAXSTEP@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ @VECTORS@
.endc
.end
