v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Periphery header} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDP}
C {opin.sym} -400 80 0 0 {name=p3 lab=HOLD}
C {opin.sym} -400 120 0 0 {name=p4 lab=HOLDB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {PD buffer on VDD} 40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MI1P W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=pdb}
C {lab_pin.sym} 80 0 0 0 {lab=PD}
C {lab_pin.sym} 120 -30 0 1 {lab=VDD}
C {lab_pin.sym} 120 0 0 1 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI1N W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {lab=pdb}
C {lab_pin.sym} 380 0 0 0 {lab=PD}
C {lab_pin.sym} 420 30 0 1 {lab=VSS}
C {lab_pin.sym} 420 0 0 1 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MI2P W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 720 30 0 1 {lab=pdon}
C {lab_pin.sym} 680 0 0 0 {lab=pdb}
C {lab_pin.sym} 720 -30 0 1 {lab=VDD}
C {lab_pin.sym} 720 0 0 1 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MI2N W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 -30 0 1 {lab=pdon}
C {lab_pin.sym} 980 0 0 0 {lab=pdb}
C {lab_pin.sym} 1020 30 0 1 {lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {lab=VSS}
T {header gate: fast turn-off, soft start through a weak pull-down} 40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MGP W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 230 0 1 {lab=gate}
C {lab_pin.sym} 80 200 0 0 {lab=pdb}
C {lab_pin.sym} 120 170 0 1 {lab=VDD}
C {lab_pin.sym} 120 200 0 1 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MGN W=0.42 L=1 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=gate}
C {lab_pin.sym} 380 200 0 0 {lab=pdb}
C {lab_pin.sym} 420 230 0 1 {lab=VSS}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
T {header: L=0.25 leaks 1e5 times less than 0.15 at ff and 85 C; 96 um for the drive of 60 um at 0.15} 40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MHDR W=96 L=0.25 nf=8}
C {lab_pin.sym} 120 430 0 1 {lab=VDDP}
C {lab_pin.sym} 80 400 0 0 {lab=gate}
C {lab_pin.sym} 120 370 0 1 {lab=VDD}
C {lab_pin.sym} 120 400 0 1 {lab=VDD}
T {VDDP discharge in power-down} 40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MDIS W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 570 0 1 {lab=VDDP}
C {lab_pin.sym} 80 600 0 0 {lab=pdon}
C {lab_pin.sym} 120 630 0 1 {lab=VSS}
C {lab_pin.sym} 120 600 0 1 {lab=VSS}
T {VDDP sense: a PMOS on VDDP against a weak NMOS} 40 700 0 0 0.3 0.3 {}
T {0.42/0.15 um against 0.42/16 um: the trip of a 0.84/0.15 um against 0.42/8 um pair at half its static current, which flows whenever VDDP is up} 40 725 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MSP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 830 0 1 {lab=sense}
C {lab_pin.sym} 80 800 0 0 {lab=VSS}
C {lab_pin.sym} 120 770 0 1 {lab=VDDP}
C {lab_pin.sym} 120 800 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MSN W=0.42 L=16 nf=1}
C {lab_pin.sym} 420 770 0 1 {lab=sense}
C {lab_pin.sym} 380 800 0 0 {lab=VDD}
C {lab_pin.sym} 420 830 0 1 {lab=VSS}
C {lab_pin.sym} 420 800 0 1 {lab=VSS}
T {inverter on VDD, skewed to trip high} 40 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MBP W=2 L=0.15 nf=1}
C {lab_pin.sym} 120 1030 0 1 {lab=bad}
C {lab_pin.sym} 80 1000 0 0 {lab=sense}
C {lab_pin.sym} 120 970 0 1 {lab=VDD}
C {lab_pin.sym} 120 1000 0 1 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MBN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 970 0 1 {lab=bad}
C {lab_pin.sym} 380 1000 0 0 {lab=sense}
C {lab_pin.sym} 420 1030 0 1 {lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {lab=VSS}
T {HOLDB = NOR(PD, bad)} 40 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MHP1 W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 1230 0 1 {lab=hn1}
C {lab_pin.sym} 80 1200 0 0 {lab=PD}
C {lab_pin.sym} 120 1170 0 1 {lab=VDD}
C {lab_pin.sym} 120 1200 0 1 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MHP2 W=1 L=0.15 nf=1}
C {lab_pin.sym} 420 1230 0 1 {lab=HOLDB}
C {lab_pin.sym} 380 1200 0 0 {lab=bad}
C {lab_pin.sym} 420 1170 0 1 {lab=hn1}
C {lab_pin.sym} 420 1200 0 1 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MHN1 W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 1170 0 1 {lab=HOLDB}
C {lab_pin.sym} 680 1200 0 0 {lab=PD}
C {lab_pin.sym} 720 1230 0 1 {lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MHN2 W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 1170 0 1 {lab=HOLDB}
C {lab_pin.sym} 980 1200 0 0 {lab=bad}
C {lab_pin.sym} 1020 1230 0 1 {lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {lab=VSS}
T {HOLD: 34 pull-down and clamp gates} 40 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MHOP W=4 L=0.15 nf=1}
C {lab_pin.sym} 120 1430 0 1 {lab=HOLD}
C {lab_pin.sym} 80 1400 0 0 {lab=HOLDB}
C {lab_pin.sym} 120 1370 0 1 {lab=VDD}
C {lab_pin.sym} 120 1400 0 1 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MHON W=2 L=0.15 nf=1}
C {lab_pin.sym} 420 1370 0 1 {lab=HOLD}
C {lab_pin.sym} 380 1400 0 0 {lab=HOLDB}
C {lab_pin.sym} 420 1430 0 1 {lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {lab=VSS}
T {VDDP decoupling, 1.6 pF} 40 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1600 0 0 {name=CD1 W=20 L=20 MF=1}
C {lab_pin.sym} 100 1570 0 1 {lab=VDDP}
C {lab_pin.sym} 100 1630 0 1 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=CD2 W=20 L=20 MF=1}
C {lab_pin.sym} 400 1570 0 1 {lab=VDDP}
C {lab_pin.sym} 400 1630 0 1 {lab=VSS}
