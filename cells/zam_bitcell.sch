v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {pull-down: cell ratio 3.2 against the pass gate} 40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MPDL W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 -30 0 1 {lab=q}
C {lab_pin.sym} 80 0 0 0 {lab=qb}
C {lab_pin.sym} 120 30 0 1 {lab=VSS}
C {lab_pin.sym} 120 0 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPDR W=1 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {lab=qb}
C {lab_pin.sym} 380 0 0 0 {lab=q}
C {lab_pin.sym} 420 30 0 1 {lab=VSS}
C {lab_pin.sym} 420 0 0 1 {lab=VSS}
T {pass gate: L=0.2 weakens it for read stability} 40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MPGL W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 120 170 0 1 {lab=BL}
C {lab_pin.sym} 80 200 0 0 {lab=WL}
C {lab_pin.sym} 120 230 0 1 {lab=q}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MPGR W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=BLB}
C {lab_pin.sym} 380 200 0 0 {lab=WL}
C {lab_pin.sym} 420 230 0 1 {lab=qb}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
T {pull-up: minimum, so the pass gate wins on a write} 40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPUL W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 430 0 1 {lab=q}
C {lab_pin.sym} 80 400 0 0 {lab=qb}
C {lab_pin.sym} 120 370 0 1 {lab=VDD}
C {lab_pin.sym} 120 400 0 1 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPUR W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 430 0 1 {lab=qb}
C {lab_pin.sym} 380 400 0 0 {lab=q}
C {lab_pin.sym} 420 370 0 1 {lab=VDD}
C {lab_pin.sym} 420 400 0 1 {lab=VDD}
