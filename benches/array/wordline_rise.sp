* Wordline rise across the extracted array

* The row driver of cells/zam_wldrv.sch drives WL15 of four extracted strips
* and the replica column, the whole row of the core. The extraction holds
* capacitance only, so this is the driver's rise into the drawn load; the
* line's own RC is given by hand in layout/README.md.
.include "$ROOT/build/cells/zam_wldrv.spice"

VDD vdd 0 {vdd}
VSS vss 0 0
VHOLD hold 0 0
VWLB wlb 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xdrv wlb wl15 hold vdd vss zam_wldrv

* every other wordline off, the bitlines precharged
VOFF off 0 0
VBL bl 0 {vdd}
xs0 bl bl bl bl bl bl bl bl off off off off off off off off off off off off off off off wl15 off vdd vss zam_strip4
xs1 bl bl bl bl bl bl bl bl off off off off off off off off off off off off off off off wl15 off vdd vss zam_strip4
xs2 bl bl bl bl bl bl bl bl off off off off off off off off off off off off off off off wl15 off vdd vss zam_strip4
xs3 bl bl bl bl bl bl bl bl off off off off off off off off off off off off off off off wl15 off vdd vss zam_strip4
xrep off off off off off off off off off off off off off off off wl15 off bl bl vdd vss zam_replica_column

.save v(wl15) v(wlb)
.tran 10p 1.2n
.meas tran t10 when v(wl15)='0.1 * vdd' rise=1
.meas tran t90 when v(wl15)='0.9 * vdd' rise=1
.meas tran tin when v(wlb)='0.5 * vdd' fall=1
.meas tran t50 when v(wl15)='0.5 * vdd' rise=1
.meas tran wl_rise_ps param='(t90 - t10) * 1e12'
.meas tran wl_delay_ps param='(t50 - tin) * 1e12'
.end
