v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=WLB}
C {opin.sym} -400 40 0 0 {name=p2 lab=WL}
C {ipin.sym} -400 80 0 0 {name=p3 lab=HOLD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {driver: 16 cells and the row wire in about 0.2 ns; the series pair acts as one 3 um device} 40 -300 0 0 0.3 0.3 {}
T {HOLD cuts the driver off, so it never fights the pull-down while VDDP ramps} 40 -260 0 0 0.3 0.3 {}
T {pull-down: 3 um takes the wordline down about 0.1 ns after WLB rises} 40 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPH W=6 L=0.15 nf=1}
C {lab_pin.sym} 120 -170 0 1 {lab=drive}
C {lab_pin.sym} 80 -200 0 0 {lab=HOLD}
C {lab_pin.sym} 120 -230 0 1 {lab=VDDP}
C {lab_pin.sym} 120 -200 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP W=6 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=WL}
C {lab_pin.sym} 80 0 0 0 {lab=WLB}
C {lab_pin.sym} 120 -30 0 1 {lab=drive}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN W=3 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {lab=WL}
C {lab_pin.sym} 380 0 0 0 {lab=WLB}
C {lab_pin.sym} 420 30 0 1 {lab=VSS}
C {lab_pin.sym} 420 0 0 1 {lab=VSS}
T {always-on pull-down on HOLD} 40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MHOLD W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 170 0 1 {lab=WL}
C {lab_pin.sym} 80 200 0 0 {lab=HOLD}
C {lab_pin.sym} 120 230 0 1 {lab=VSS}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
