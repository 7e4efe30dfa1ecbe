v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Write driver} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=WDEN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=D}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {data complement} 40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIP W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=db}
C {lab_pin.sym} 80 0 0 0 {lab=D}
C {lab_pin.sym} 120 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {lab=db}
C {lab_pin.sym} 380 0 0 0 {lab=D}
C {lab_pin.sym} 420 30 0 1 {lab=VSS}
C {lab_pin.sym} 420 0 0 1 {lab=VSS}
T {BL pull-down for D=0: series pair overpowers the cell pull-up at fs} 40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MBLE W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 120 170 0 1 {lab=BL}
C {lab_pin.sym} 80 200 0 0 {lab=WDEN}
C {lab_pin.sym} 120 230 0 1 {lab=nbl}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MBLD W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=nbl}
C {lab_pin.sym} 380 200 0 0 {lab=db}
C {lab_pin.sym} 420 230 0 1 {lab=VSS}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
T {BLB pull-down for D=1} 40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MBBE W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 120 370 0 1 {lab=BLB}
C {lab_pin.sym} 80 400 0 0 {lab=WDEN}
C {lab_pin.sym} 120 430 0 1 {lab=nblb}
C {lab_pin.sym} 120 400 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MBBD W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 420 370 0 1 {lab=nblb}
C {lab_pin.sym} 380 400 0 0 {lab=D}
C {lab_pin.sym} 420 430 0 1 {lab=VSS}
C {lab_pin.sym} 420 400 0 1 {lab=VSS}
