* SAE delay of the replica periphery from the replica wordline

* The replica periphery on the extracted replica column, with the dummy
* row's load on RWL, and on SAE the four slices' amplifiers, the row
* decoder's stops and the control's inverter. RWL rises at 1.5 ns after
* a precharge; the figure is RWL at vdd/2 to SAE at vdd/2, and beside it the
* same to DONE, which ends the wordline.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhold hold 0 0

* precharge until 1 ns, then RWLB falls with a 50 ps edge through 1 kohm
vpchb pchb 0 pwl(0 0 1n 0 1.05n {vdd})
vrwlb rwlb_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rrwlb rwlb_src rwlb 1k

xdut rwlb pchb hold sae done rbl rblb rwl vdd vss zam_replica

* SAE load: the four slices' amplifiers, bitlines precharged, write drivers off
xslice0 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss q0 q1 q2 q3 qb0 qb1 qb2 qb3 vss vss sae vdd vss zam_slice4
xslice1 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss q4 q5 q6 q7 qb4 qb5 qb6 qb7 vss vss sae vdd vss zam_slice4
xslice2 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss q8 q9 q10 q11 qb8 qb9 qb10 qb11 vss vss sae vdd vss zam_slice4
xslice3 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss q12 q13 q14 q15 qb12 qb13 qb14 qb15 vss vss sae vdd vss zam_slice4
* the global SAE wire of the macro
csaew sae vss 8f
* the row decoder's four group-enable stops and the control's SAE inverter,
* gate load only
xsaestop0 vss sae vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsaestop1 vss sae vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsaestop2 vss sae vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsaestop3 vss sae vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsaeinvn vss sae vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsaeinvp vdd sae vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DONE: the control's ready gate, gate load only, and the macro's DONE wire
xdonep vdd done vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdonen vss done vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cdonew done vss 4f

* The replica column, extracted, with the data wordlines low
xcolumn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl rbl rblb vdd vss zam_replica_column

* The dummy row across the four strips: 16 cells' pass gates on RWL, their
* bitlines at VDD, and 35.5 fF, four times the RWL wiring of zam_strip4's
* extraction (8.88 fF)
.subckt dummy_cell BL BLB WL VDD VSS
* the bitcell of cells/zam_bitcell, typed here with its sizes, since this
* configuration holds drawn cells only
xpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgl BL WL q VSS sky130_fd_pr__nfet_01v8 l=0.2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgr BLB WL qb VSS sky130_fd_pr__nfet_01v8 l=0.2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpul q qb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur qb q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
xdummy0 vdd vdd rwl vdd vss dummy_cell
xdummy1 vdd vdd rwl vdd vss dummy_cell
xdummy2 vdd vdd rwl vdd vss dummy_cell
xdummy3 vdd vdd rwl vdd vss dummy_cell
xdummy4 vdd vdd rwl vdd vss dummy_cell
xdummy5 vdd vdd rwl vdd vss dummy_cell
xdummy6 vdd vdd rwl vdd vss dummy_cell
xdummy7 vdd vdd rwl vdd vss dummy_cell
xdummy8 vdd vdd rwl vdd vss dummy_cell
xdummy9 vdd vdd rwl vdd vss dummy_cell
xdummy10 vdd vdd rwl vdd vss dummy_cell
xdummy11 vdd vdd rwl vdd vss dummy_cell
xdummy12 vdd vdd rwl vdd vss dummy_cell
xdummy13 vdd vdd rwl vdd vss dummy_cell
xdummy14 vdd vdd rwl vdd vss dummy_cell
xdummy15 vdd vdd rwl vdd vss dummy_cell
crwlw rwl vss 35.5f

.save v(rwl) v(sae) v(rbl) v(rblb) v(done) v(xdut.det)
.tran 5p 3.2n
.meas tran trwl when v(rwl)='vdd/2' rise=1
.meas tran tsae when v(sae)='vdd/2' rise=1
.meas tran sae_delay_ns param='(tsae - trwl) * 1e9'
.meas tran tdone when v(done)='vdd/2' rise=1
.meas tran done_delay_ns param='(tdone - trwl) * 1e9'
.meas tran rbl_trip_v find v(rbl) when v(xdut.det)='vdd/2' rise=1
.meas tran rbl_at_sae_v find v(rbl) when v(sae)='vdd/2' rise=1
.meas tran rblb_at_sae_v find v(rblb) when v(sae)='vdd/2' rise=1
.end
