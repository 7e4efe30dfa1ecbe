v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Decoder NAND3} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=C}
C {opin.sym} -400 120 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {row gate: A is WLEN, next to the output; B and C settle before the edge} 40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPA W=3 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=Y}
C {lab_pin.sym} 80 0 0 0 {lab=A}
C {lab_pin.sym} 120 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 420 30 0 1 {lab=Y}
C {lab_pin.sym} 380 0 0 0 {lab=B}
C {lab_pin.sym} 420 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 420 0 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPC W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 720 30 0 1 {lab=Y}
C {lab_pin.sym} 680 0 0 0 {lab=C}
C {lab_pin.sym} 720 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 720 0 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNA W=2.5 L=0.15 nf=1}
C {lab_pin.sym} 120 170 0 1 {lab=Y}
C {lab_pin.sym} 80 200 0 0 {lab=A}
C {lab_pin.sym} 120 230 0 1 {lab=n1}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB W=2.5 L=0.15 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=n1}
C {lab_pin.sym} 380 200 0 0 {lab=B}
C {lab_pin.sym} 420 230 0 1 {lab=n2}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNC W=2.5 L=0.15 nf=1}
C {lab_pin.sym} 720 170 0 1 {lab=n2}
C {lab_pin.sym} 680 200 0 0 {lab=C}
C {lab_pin.sym} 720 230 0 1 {lab=VSS}
C {lab_pin.sym} 720 200 0 1 {lab=VSS}
