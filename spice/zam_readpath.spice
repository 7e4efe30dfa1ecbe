* Read path for Monte Carlo
.include zam_ctrl.spice
.include zam_readpath_loads.spice
* The drawn cells (zam_strip4, zam_replica_column, zam_replica, zam_slice4) come
* from the deck, or from signoff's netlist in a command bench.

* Control, decoder, row 15, the last drawn strip (columns 12 to 15) and the
* replica path. The strip's periphery stands outside, so that the aging
* benches can put an aged amplifier on the farthest column.
.subckt zam_readcore CLK CE WE A0 A1 A2 A3 D15 PD VDD VSS BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15
+ PCHB WDEN SAE DQ15 HOLD VDDP

* header and HOLD
xheader PD VDDP HOLD holdb VDD VSS zam_header

* control, with only the farthest column's data
xctrl CLK CE WE A0 A1 A2 A3 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS D15
+ SAE done HOLD holdb aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 DQ15
+ actb rwlb PCHB rpchb WDEN VDDP VSS zam_ctrl

* decoder and the driver of row 15
xrowdec aq0 aq1 aq2 aq3 actb sae wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ VDDP VSS zam_rowdec
xwl15 wlb15 wl15 HOLD VDDP VSS zam_wldrv

* the last strip, rows 0 to 14 off
xstrip BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS wl15 rwl VDD VSS zam_strip4

* replica periphery and column
xreplica rwlb rpchb HOLD SAE done rbl rblb rwl VDDP VSS zam_replica
xcolumn VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS wl15 rwl rbl rblb VDD VSS zam_replica_column

* row 15 and the dummy row in columns 0 to 11: gate loads, bitlines held at VDDP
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
xdummy0 dummyl0 dummyr0 rwl VDD VSS zam_bitcell
xdummy1 dummyl1 dummyr1 rwl VDD VSS zam_bitcell
xdummy2 dummyl2 dummyr2 rwl VDD VSS zam_bitcell
xdummy3 dummyl3 dummyr3 rwl VDD VSS zam_bitcell
xdummy4 dummyl4 dummyr4 rwl VDD VSS zam_bitcell
xdummy5 dummyl5 dummyr5 rwl VDD VSS zam_bitcell
xdummy6 dummyl6 dummyr6 rwl VDD VSS zam_bitcell
xdummy7 dummyl7 dummyr7 rwl VDD VSS zam_bitcell
xdummy8 dummyl8 dummyr8 rwl VDD VSS zam_bitcell
xdummy9 dummyl9 dummyr9 rwl VDD VSS zam_bitcell
xdummy10 dummyl10 dummyr10 rwl VDD VSS zam_bitcell
xdummy11 dummyl11 dummyr11 rwl VDD VSS zam_bitcell

* wiring of the three other strips and slices on the lines they share, from their extractions
xloads wl15 rwl SAE PCHB WDEN VSS zam_readpath_loads

* gate loads of the 12 columns outside the slice: tails, resets and pull-downs of about 0.45 um2 each
csaeload SAE VSS 60f
cpchbload PCHB VSS 48f
cwdenload WDEN VSS 48f

* wires from the control to the row decoder and from the replica periphery
* to the control, which are not drawn yet
cactbw actb VSS 4f
cdonew done VSS 4f
.ends

* Read path: the core with its strip on one slice; the farthest column is the slice's last
.subckt zam_readpath CLK CE WE A0 A1 A2 A3 D15 Q15 PD VDD VSS
xcore CLK CE WE A0 A1 A2 A3 D15 PD VDD VSS bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 pchb wden sae dq15 hold vddp
+ zam_readcore
xslice bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 VSS VSS VSS dq15 clearb12 clearb13 clearb14 clearb15 setb12 setb13 setb14 setb15
+ pchb wden sae vddp VSS
+ zam_slice4
xdout setb15 clearb15 Q15 hold vddp VSS zam_dout
.ends
