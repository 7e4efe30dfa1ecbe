v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Row-group wordline enable} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ACTB}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PBB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 120 0 0 {name=p4 lab=WLEN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {WLEN = NOR(ACTB, PBB), pulled down by SAE: only the group of the row read moves} 40 -160 0 0 0.3 0.3 {}
T {10 um in series raise the four row gates' 22 um of gate early enough that the split at SAE holds its row at fs and 85 C} 40 -130 0 0 0.25 0.25 {}
T {ACTB moves last, so its PMOS sits next to the output} 40 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPB W=10 L=0.15 nf=2}
C {lab_pin.sym} 120 30 0 1 {lab=pull_up}
C {lab_pin.sym} 80 0 0 0 {lab=PBB}
C {lab_pin.sym} 120 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA W=10 L=0.15 nf=2}
C {lab_pin.sym} 420 30 0 1 {lab=WLEN}
C {lab_pin.sym} 380 0 0 0 {lab=ACTB}
C {lab_pin.sym} 420 -30 0 1 {lab=pull_up}
C {lab_pin.sym} 420 0 0 1 {lab=VDDP}
T {pull-downs: ACTB's ends an access that DONE ends, PBB's holds the other groups low} 40 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNA W=2 L=0.15 nf=1}
C {lab_pin.sym} 120 230 0 1 {lab=VSS}
C {lab_pin.sym} 80 200 0 0 {lab=ACTB}
C {lab_pin.sym} 120 170 0 1 {lab=WLEN}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB W=1 L=0.15 nf=1}
C {lab_pin.sym} 420 230 0 1 {lab=VSS}
C {lab_pin.sym} 380 200 0 0 {lab=PBB}
C {lab_pin.sym} 420 170 0 1 {lab=WLEN}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
T {SAE's stop: 8 um outpulls the 5 um of the series pair until ACTB rises, so the wordline ends three gates after SAE} 40 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNS W=8 L=0.15 nf=2}
C {lab_pin.sym} 120 430 0 1 {lab=VSS}
C {lab_pin.sym} 80 400 0 0 {lab=SAE}
C {lab_pin.sym} 120 370 0 1 {lab=WLEN}
C {lab_pin.sym} 120 400 0 1 {lab=VSS}
