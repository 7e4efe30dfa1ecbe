* SAE delay of the replica periphery from the replica wordline

* The replica periphery with the replica column's load on its bitline and
* wordline, and the four slices' amplifiers on SAE. RWL rises at 1.5 ns after
* a precharge; the figure is RWL at vdd/2 to SAE at vdd/2.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhold hold 0 0

* precharge until 1 ns, then RWLB falls with a 50 ps edge through 1 kohm
vpchb pchb 0 pwl(0 0 1n 0 1.05n {vdd})
vrwlb rwlb_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rrwlb rwlb_src rwlb 1k

xdut rwlb pchb hold sae rbl rblb rwl vdd vss zam_replica

* SAE load: the four slices' amplifiers, bitlines precharged, write drivers off
xslice0 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss qb0 qb1 qb2 qb3 vss vss sae vdd vss zam_slice4
xslice1 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss qb4 qb5 qb6 qb7 vss vss sae vdd vss zam_slice4
xslice2 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss qb8 qb9 qb10 qb11 vss vss sae vdd vss zam_slice4
xslice3 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss qb12 qb13 qb14 qb15 vss vss sae vdd vss zam_slice4
* the global SAE wire of the macro
csaew sae vss 8f

* Replica column, until the array's extraction stands in: 16 cells on the
* replica bitlines (rows 11 to 15 on RWL holding 0 on the RBL side, rows 0
* to 10 idle holding 1), the netlists' 6 fF of array wire on each bitline,
* and a dummy row of 16 cells with 8 fF of wire on RWL
.subckt replica_cell BL BLB WL VDD VSS
* the bitcell of cells/zam_bitcell, typed here with its sizes, since this
* configuration holds drawn cells only
xpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgl BL WL q VSS sky130_fd_pr__nfet_01v8 l=0.2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgr BLB WL qb VSS sky130_fd_pr__nfet_01v8 l=0.2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpul q qb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur qb q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
xrow11 rbl rblb rwl vdd vss replica_cell
xrow12 rbl rblb rwl vdd vss replica_cell
xrow13 rbl rblb rwl vdd vss replica_cell
xrow14 rbl rblb rwl vdd vss replica_cell
xrow15 rbl rblb rwl vdd vss replica_cell
xrow0 rbl rblb vss vdd vss replica_cell
xrow1 rbl rblb vss vdd vss replica_cell
xrow2 rbl rblb vss vdd vss replica_cell
xrow3 rbl rblb vss vdd vss replica_cell
xrow4 rbl rblb vss vdd vss replica_cell
xrow5 rbl rblb vss vdd vss replica_cell
xrow6 rbl rblb vss vdd vss replica_cell
xrow7 rbl rblb vss vdd vss replica_cell
xrow8 rbl rblb vss vdd vss replica_cell
xrow9 rbl rblb vss vdd vss replica_cell
xrow10 rbl rblb vss vdd vss replica_cell
crblw rbl vss 6f
crblbw rblb vss 6f
xdummy0 vdd vdd rwl vdd vss replica_cell
xdummy1 vdd vdd rwl vdd vss replica_cell
xdummy2 vdd vdd rwl vdd vss replica_cell
xdummy3 vdd vdd rwl vdd vss replica_cell
xdummy4 vdd vdd rwl vdd vss replica_cell
xdummy5 vdd vdd rwl vdd vss replica_cell
xdummy6 vdd vdd rwl vdd vss replica_cell
xdummy7 vdd vdd rwl vdd vss replica_cell
xdummy8 vdd vdd rwl vdd vss replica_cell
xdummy9 vdd vdd rwl vdd vss replica_cell
xdummy10 vdd vdd rwl vdd vss replica_cell
xdummy11 vdd vdd rwl vdd vss replica_cell
xdummy12 vdd vdd rwl vdd vss replica_cell
xdummy13 vdd vdd rwl vdd vss replica_cell
xdummy14 vdd vdd rwl vdd vss replica_cell
xdummy15 vdd vdd rwl vdd vss replica_cell
crwlw rwl vss 8f
* stored data
.ic v(xrow11.q)=0 v(xrow11.qb)={vdd} v(xrow12.q)=0 v(xrow12.qb)={vdd} v(xrow13.q)=0 v(xrow13.qb)={vdd}
.ic v(xrow14.q)=0 v(xrow14.qb)={vdd} v(xrow15.q)=0 v(xrow15.qb)={vdd} v(xrow0.q)={vdd} v(xrow0.qb)=0
.ic v(xrow1.q)={vdd} v(xrow1.qb)=0 v(xrow2.q)={vdd} v(xrow2.qb)=0 v(xrow3.q)={vdd} v(xrow3.qb)=0
.ic v(xrow4.q)={vdd} v(xrow4.qb)=0 v(xrow5.q)={vdd} v(xrow5.qb)=0 v(xrow6.q)={vdd} v(xrow6.qb)=0
.ic v(xrow7.q)={vdd} v(xrow7.qb)=0 v(xrow8.q)={vdd} v(xrow8.qb)=0 v(xrow9.q)={vdd} v(xrow9.qb)=0
.ic v(xrow10.q)={vdd} v(xrow10.qb)=0

.save v(rwl) v(sae) v(rbl) v(rblb)
.tran 2p 4n
.meas tran trwl when v(rwl)='vdd/2' rise=1
.meas tran tsae when v(sae)='vdd/2' rise=1
.meas tran sae_delay_ns param='(tsae - trwl) * 1e9'
.meas tran rbl_at_sae_v find v(rbl) when v(sae)='vdd/2' rise=1
.meas tran rblb_at_sae_v find v(rblb) when v(sae)='vdd/2' rise=1
.end
