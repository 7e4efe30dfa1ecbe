v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Row gate} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PA}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {EN is the group's WLEN, next to the output, the only input that moves at the edge; PA settles before it} 40 -130 0 0 0.3 0.3 {}
T {3 um on EN raises WLB fast at the wordline's end; PA's pull-up only holds rows of other groups} 40 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPE W=3 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=Y}
C {lab_pin.sym} 80 0 0 0 {lab=EN}
C {lab_pin.sym} 120 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 420 30 0 1 {lab=Y}
C {lab_pin.sym} 380 0 0 0 {lab=PA}
C {lab_pin.sym} 420 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 420 0 0 1 {lab=VDDP}
T {2.5 um in series pull the wordline driver's 9 um of gate down at the edge} 40 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNE W=2.5 L=0.15 nf=1}
C {lab_pin.sym} 120 230 0 1 {lab=stack}
C {lab_pin.sym} 80 200 0 0 {lab=EN}
C {lab_pin.sym} 120 170 0 1 {lab=Y}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNA W=2.5 L=0.15 nf=1}
C {lab_pin.sym} 420 230 0 1 {lab=VSS}
C {lab_pin.sym} 380 200 0 0 {lab=PA}
C {lab_pin.sym} 420 170 0 1 {lab=stack}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
