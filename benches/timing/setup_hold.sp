* Setup and hold of the input latches
* Fields in at-signs are filled in by zamsense.setup_hold before the run.
.include "@HEADER@"
.include "@NETLIST@"
@INCLUDES@

* control with its header, the decoder, the drivers of rows 0 and 15 and the
* write drivers, as loads in the macro
* Each copy has its own header, so the copies share nothing but VDD. SAE and
* DONE stay low, so a read lasts until CLK falls and a write until its delay.
.subckt zam_timing_control CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS
RPD VSS PD 500
xheader PD vddp hold holdb VDD VSS zam_header
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ VSS VSS hold holdb aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ actb rwlb pchb rpchb wden vddp VSS zam_ctrl
xrowdec aq0 aq1 aq2 aq3 actb VSS wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ vddp VSS zam_rowdec
xwl0 wlb0 wl0 hold vddp VSS zam_wldrv
xwl15 wlb15 wl15 hold vddp VSS zam_wldrv
xwd0 vddp vddp wden dq0 vddp VSS zam_wdrv
xwd1 vddp vddp wden dq1 vddp VSS zam_wdrv
xwd2 vddp vddp wden dq2 vddp VSS zam_wdrv
xwd3 vddp vddp wden dq3 vddp VSS zam_wdrv
xwd4 vddp vddp wden dq4 vddp VSS zam_wdrv
xwd5 vddp vddp wden dq5 vddp VSS zam_wdrv
xwd6 vddp vddp wden dq6 vddp VSS zam_wdrv
xwd7 vddp vddp wden dq7 vddp VSS zam_wdrv
xwd8 vddp vddp wden dq8 vddp VSS zam_wdrv
xwd9 vddp vddp wden dq9 vddp VSS zam_wdrv
xwd10 vddp vddp wden dq10 vddp VSS zam_wdrv
xwd11 vddp vddp wden dq11 vddp VSS zam_wdrv
xwd12 vddp vddp wden dq12 vddp VSS zam_wdrv
xwd13 vddp vddp wden dq13 vddp VSS zam_wdrv
xwd14 vddp vddp wden dq14 vddp VSS zam_wdrv
xwd15 vddp vddp wden dq15 vddp VSS zam_wdrv

* wordlines across the core (43.6 fF extracted), the replica wordline
* driver's gates, and the global wires, as in the macro
cwl0 wl0 VSS 44f
cwl15 wl15 VSS 44f
crwlb rwlb VSS 13f
cactbw actb VSS 4f
cwdenw wden VSS 8f
cpchbw pchb VSS 8f
.ends

VDD vdd 0 {vdd}

* step pacing
* Breakpoints every 250 ps across the VDDP ramp and every 20 ps about each
* edge keep the steps short where the latches and the enables switch, under a
* largest step of 0.5 ns elsewhere.
@PACING@

* copies, each with its sources through 500 ohm
@COPIES@

.control
save @VECTORS@
tran 10p @STOP@ 0 @MAXSTEP@ uic
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ @VECTORS@
.endc
.end
