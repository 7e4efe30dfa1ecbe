* 6T bitcell
.subckt zam_bitcell BL BLB WL VDD VSS
* pull-down: cell ratio 3.2 against the pass gate
XMPDL q qb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDR qb q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate: L=0.2 weakens it for read stability
XMPGL BL WL q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGR BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up: minimum, so the pass gate wins on a write
XMPUL q qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPUR qb q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
