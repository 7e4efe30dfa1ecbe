* Sense delay of the amplifier with 50 mV on its bitlines

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhold hold 0 0

* SAE through 500 ohm, a 0.1 ns edge at 1 ns
vsae sae_src 0 pwl(0 0 1n 0 1.1n {vdd})
rsae sae_src sae 500

* one amplifier reads BL high, the other BLB high; their outputs drive the output stage
xhigh blh blbh sae qh qbh vdd vss zam_sa
xlow bll blbl sae ql qbl vdd vss zam_sa
xdouth qbh qh douth hold vdd vss output_stage
xdoutl qbl ql doutl hold vdd vss output_stage
cdouth douth 0 10f
cdoutl doutl 0 10f

* the output stage of cells/zam_dout, typed here with its sizes, since this
* configuration holds drawn cells only
.subckt output_stage SETB CLEARB Q HOLD VDDP VSS
xmip clear CLEARB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmin clear CLEARB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd Q SETB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnd Q clear VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkip qk Q VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkin qk Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkfp Q qk VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkfn Q qk VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamp Q HOLD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* bitlines of 18 fF, a data bitline's estimate, left floating 50 mV apart
cblh blh 0 18f
cblbh blbh 0 18f
cbll bll 0 18f
cblbl blbl 0 18f
.ic v(blh)={vdd} v(blbh)={vdd-0.05} v(bll)={vdd-0.05} v(blbl)={vdd}

* SAE at vdd/2 to the falling output at vdd/2: outn when BL is high, outp when BLB is
.save v(sae) v(xhigh.outn) v(xlow.outp)
.tran 5p 3n
.meas tran tsae when v(sae)='vdd/2' rise=1
.meas tran thigh when v(xhigh.outn)='vdd/2' fall=1
.meas tran tlow when v(xlow.outp)='vdd/2' fall=1
.meas tran sa_delay_ns param='(max(thigh, tlow) - tsae) * 1e9'
.end
