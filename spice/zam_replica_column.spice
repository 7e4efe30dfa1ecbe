* Replica column
* The LVS reference of zam_replica_column in layout/zam_array.tcl: one
* bitcell column beside strip 0, on the array's row pitch. RBL runs on the
* BL track and RBLB on the BLB track, so each carries a data bitline's
* wiring, and both leave at the bottom onto a dummy slice column.
* Rows 10 to 15 are the replica cells, whose pass gates are on RWL and whose
* qb is tied to VDD, so q holds 0 on RBL's side and every one discharges RBL
* when RWL rises. Rows 0 to 9 are idle: pass gates at VSS, q tied to VDD, so
* they hold 1 on RBL's side and load RBL as unselected data cells do.
* The dummy row's cell is the strip's: on RWL, its outer terminals open.
* WL0 to WL15 only pass over the column on metal1 (their wire is in the
* extraction) and reach no device here.
.subckt zam_replica_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL RBLB VDD VSS
xr0 RBL RBLB VDD VSS zam_replica_idle
xr1 RBL RBLB VDD VSS zam_replica_idle
xr2 RBL RBLB VDD VSS zam_replica_idle
xr3 RBL RBLB VDD VSS zam_replica_idle
xr4 RBL RBLB VDD VSS zam_replica_idle
xr5 RBL RBLB VDD VSS zam_replica_idle
xr6 RBL RBLB VDD VSS zam_replica_idle
xr7 RBL RBLB VDD VSS zam_replica_idle
xr8 RBL RBLB VDD VSS zam_replica_idle
xr9 RBL RBLB VDD VSS zam_replica_idle
xr10 RBL RBLB RWL VDD VSS zam_replica_cell
xr11 RBL RBLB RWL VDD VSS zam_replica_cell
xr12 RBL RBLB RWL VDD VSS zam_replica_cell
xr13 RBL RBLB RWL VDD VSS zam_replica_cell
xr14 RBL RBLB RWL VDD VSS zam_replica_cell
xr15 RBL RBLB RWL VDD VSS zam_replica_cell
xd dl dr RWL VDD VSS zam_bitcell
.ends

* Replica cell: the bitcell with qb tied to VDD
.subckt zam_replica_cell BL BLB WL VDD VSS
* q held at 0, the pull-down on through qb at VDD
XMPDL q VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qb's pull-down, off, q at 0
XMPDR VDD q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pass gate that discharges RBL
XMPGL BL WL q VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RBLB to the tie at VDD: no current while RBLB is precharged
XMPGR BLB WL VDD VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q's pull-up, off, gate at VDD
XMPUL q VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source and drain both on the tie
XMPUR VDD q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Idle cell: the bitcell with q tied to VDD and its pass gates off
.subckt zam_replica_idle BL BLB VDD VSS
* source and drain both on the tie
XMPDL VDD qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qb held at 0
XMPDR qb VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate at VSS: RBL sees the junction and leakage of an unselected cell
XMPGL BL VSS VDD VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate at VSS, as on RBL's side
XMPGR BLB VSS qb VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* on, the tie
XMPUL VDD qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off, q at VDD
XMPUR qb VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
