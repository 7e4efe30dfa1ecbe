v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Precharge and equalize} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDP}
T {restores a 0.3 V droop on about 40 fF within 1 ns} 40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPL W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=BL}
C {lab_pin.sym} 80 0 0 0 {lab=PCHB}
C {lab_pin.sym} 120 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPR W=1 L=0.15 nf=1}
C {lab_pin.sym} 420 30 0 1 {lab=BLB}
C {lab_pin.sym} 380 0 0 0 {lab=PCHB}
C {lab_pin.sym} 420 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 420 0 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MEQ W=1 L=0.15 nf=1}
C {lab_pin.sym} 720 30 0 1 {lab=BL}
C {lab_pin.sym} 680 0 0 0 {lab=PCHB}
C {lab_pin.sym} 720 -30 0 1 {lab=BLB}
C {lab_pin.sym} 720 0 0 1 {lab=VDDP}
