* Read path for Monte Carlo
.include zam_ctrl.spice

* Control, decoder, row 15, the farthest column's cells and the replica path.
* The column's periphery stands outside, so that the aging benches can put
* an aged amplifier on the same column.
.subckt zam_readcore CLK CE WE A0 A1 A2 A3 D15 PD VDD VSS BL15 BLB15 PCHB WDEN SAE DQ15 HOLD VDDP

* header and HOLD
xheader PD VDDP HOLD holdb VDD VSS zam_header

* control, with only the farthest column's data
xctrl CLK CE WE A0 A1 A2 A3 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS D15
+ SAE HOLD holdb aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 DQ15
+ wlen rwlb PCHB rpchb WDEN VDDP VSS zam_ctrl

* decoder and the driver of row 15
xrowdec aq0 aq1 aq2 aq3 wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ VDDP VSS zam_rowdec
xwl15 wlb15 wl15 HOLD VDDP VSS zam_wldrv
cwl15 wl15 VSS 8f

* row 15: the other 15 cells load the wordline, their bitlines held at VDDP
xrow0 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow1 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow2 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow3 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow4 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow5 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow6 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow7 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow8 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow9 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow10 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow11 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow12 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow13 VDDP VDDP wl15 VDD VSS zam_bitcell
xrow14 VDDP VDDP wl15 VDD VSS zam_bitcell

* column 15: the farthest cell and 15 unselected cells
xfar BL15 BLB15 wl15 VDD VSS zam_bitcell
xcol0 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol1 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol2 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol3 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol4 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol5 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol6 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol7 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol8 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol9 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol10 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol11 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol12 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol13 BL15 BLB15 VSS VDD VSS zam_bitcell
xcol14 BL15 BLB15 VSS VDD VSS zam_bitcell
cbl15 BL15 VSS 6f
cblb15 BLB15 VSS 6f

* replica path
xreplica rwlb rpchb HOLD SAE rbl VDD VDDP VSS zam_replica
crbl rbl VSS 6f

* gate loads of the 12 columns outside the slice: tails, resets and pull-downs of about 0.45 um2 each
csaeload SAE VSS 60f
cpchbload PCHB VSS 48f
cwdenload WDEN VSS 48f

* global wires, as in the macro
csaew SAE VSS 8f
cpchbw PCHB VSS 8f
cwdenw WDEN VSS 8f
cwlenw wlen VSS 4f
.ends

* Read path: the core with the farthest column in the last place of one slice
* The slice's other three columns sit on precharged bitlines with no cells.
.subckt zam_readpath CLK CE WE A0 A1 A2 A3 D15 Q15 PD VDD VSS
xcore CLK CE WE A0 A1 A2 A3 D15 PD VDD VSS bl15 blb15 pchb wden sae dq15 hold vddp zam_readcore
xslice bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 VSS VSS VSS dq15 qb12 qb13 qb14 qb15 pchb wden sae vddp VSS
+ zam_slice4
xdout qb15 Q15 hold vddp VSS zam_dout

* bitline wire of the three other columns
cbl12 bl12 VSS 6f
cbl13 bl13 VSS 6f
cbl14 bl14 VSS 6f
cblb12 blb12 VSS 6f
cblb13 blb13 VSS 6f
cblb14 blb14 VSS 6f
.ends
