* Read path for Monte Carlo
.include zam_ctrl.spice

.subckt zam_readpath CLK CE WE A0 A1 A2 A3 D15 Q15 PD VDD VSS

* header and HOLD
xheader PD vddp hold holdb VDD VSS zam_header

* control, with only the farthest column's data
xctrl CLK CE WE A0 A1 A2 A3 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS D15
+ sae hold holdb aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen rwlb pchb wden vddp VSS zam_ctrl

* decoder and the driver of row 15
xrowdec aq0 aq1 aq2 aq3 wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ vddp VSS zam_rowdec
xwl15 wlb15 wl15 hold vddp VSS zam_wldrv
cwl15 wl15 VSS 8f

* row 15: the other 15 cells load the wordline, their bitlines held at VDDP
xrow0 vddp vddp wl15 VDD VSS zam_bitcell
xrow1 vddp vddp wl15 VDD VSS zam_bitcell
xrow2 vddp vddp wl15 VDD VSS zam_bitcell
xrow3 vddp vddp wl15 VDD VSS zam_bitcell
xrow4 vddp vddp wl15 VDD VSS zam_bitcell
xrow5 vddp vddp wl15 VDD VSS zam_bitcell
xrow6 vddp vddp wl15 VDD VSS zam_bitcell
xrow7 vddp vddp wl15 VDD VSS zam_bitcell
xrow8 vddp vddp wl15 VDD VSS zam_bitcell
xrow9 vddp vddp wl15 VDD VSS zam_bitcell
xrow10 vddp vddp wl15 VDD VSS zam_bitcell
xrow11 vddp vddp wl15 VDD VSS zam_bitcell
xrow12 vddp vddp wl15 VDD VSS zam_bitcell
xrow13 vddp vddp wl15 VDD VSS zam_bitcell
xrow14 vddp vddp wl15 VDD VSS zam_bitcell

* column 15: the farthest cell and 15 unselected cells
xfar bl15 blb15 wl15 VDD VSS zam_bitcell
xcol0 bl15 blb15 VSS VDD VSS zam_bitcell
xcol1 bl15 blb15 VSS VDD VSS zam_bitcell
xcol2 bl15 blb15 VSS VDD VSS zam_bitcell
xcol3 bl15 blb15 VSS VDD VSS zam_bitcell
xcol4 bl15 blb15 VSS VDD VSS zam_bitcell
xcol5 bl15 blb15 VSS VDD VSS zam_bitcell
xcol6 bl15 blb15 VSS VDD VSS zam_bitcell
xcol7 bl15 blb15 VSS VDD VSS zam_bitcell
xcol8 bl15 blb15 VSS VDD VSS zam_bitcell
xcol9 bl15 blb15 VSS VDD VSS zam_bitcell
xcol10 bl15 blb15 VSS VDD VSS zam_bitcell
xcol11 bl15 blb15 VSS VDD VSS zam_bitcell
xcol12 bl15 blb15 VSS VDD VSS zam_bitcell
xcol13 bl15 blb15 VSS VDD VSS zam_bitcell
xcol14 bl15 blb15 VSS VDD VSS zam_bitcell
cbl15 bl15 VSS 6f
cblb15 blb15 VSS 6f

* periphery of column 15
xpre bl15 blb15 pchb vddp zam_precharge
xwd bl15 blb15 wden dq15 vddp VSS zam_wdrv
xsa bl15 blb15 sae q15 qb15 vddp VSS zam_sa
xdout qb15 Q15 hold vddp VSS zam_dout

* replica path
xreplica rwlb pchb hold sae rbl VDD vddp VSS zam_replica
crbl rbl VSS 5f

* gate loads of the 15 columns left out: tails, resets and pull-downs of about 0.45 um2 each
csaeload sae VSS 75f
cpchbload pchb VSS 60f
cwdenload wden VSS 60f

* global wires, as in the macro
csaew sae VSS 8f
cpchbw pchb VSS 8f
cwdenw wden VSS 8f
cwlenw wlen VSS 4f
.ends
