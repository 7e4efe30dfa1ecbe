v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Replica path} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RWLB}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PCHB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=HOLD}
C {opin.sym} -400 120 0 0 {name=p4 lab=SAE}
C {iopin.sym} -400 160 0 0 {name=p5 lab=RBL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {replica wordline driver: same as a row's, cut off by HOLD} 40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MWPH W=6 L=0.15 nf=1}
C {lab_pin.sym} 120 -170 0 1 {lab=rdrive}
C {lab_pin.sym} 80 -200 0 0 {lab=HOLD}
C {lab_pin.sym} 120 -230 0 1 {lab=VDDP}
C {lab_pin.sym} 120 -200 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MWP W=6 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=rwl}
C {lab_pin.sym} 80 0 0 0 {lab=RWLB}
C {lab_pin.sym} 120 -30 0 1 {lab=rdrive}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MWN W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {lab=rwl}
C {lab_pin.sym} 380 0 0 0 {lab=RWLB}
C {lab_pin.sym} 420 30 0 1 {lab=VSS}
C {lab_pin.sym} 420 0 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MWHOLD W=1 L=0.15 nf=1}
C {lab_pin.sym} 720 -30 0 1 {lab=rwl}
C {lab_pin.sym} 680 0 0 0 {lab=HOLD}
C {lab_pin.sym} 720 30 0 1 {lab=VSS}
C {lab_pin.sym} 720 0 0 1 {lab=VSS}
T {k = 5 replica cells holding 0: pass gate and pull-down as in the bitcell. Five leave the aged requirement and its guard at the smallest split (fs, 85 C)} 40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MRG0 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 120 170 0 1 {lab=RBL}
C {lab_pin.sym} 80 200 0 0 {lab=rwl}
C {lab_pin.sym} 120 230 0 1 {lab=rq0}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MRD0 W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 370 0 1 {lab=rq0}
C {lab_pin.sym} 80 400 0 0 {lab=VDD}
C {lab_pin.sym} 120 430 0 1 {lab=VSS}
C {lab_pin.sym} 120 400 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MRG1 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=RBL}
C {lab_pin.sym} 380 200 0 0 {lab=rwl}
C {lab_pin.sym} 420 230 0 1 {lab=rq1}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MRD1 W=1 L=0.15 nf=1}
C {lab_pin.sym} 420 370 0 1 {lab=rq1}
C {lab_pin.sym} 380 400 0 0 {lab=VDD}
C {lab_pin.sym} 420 430 0 1 {lab=VSS}
C {lab_pin.sym} 420 400 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MRG2 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 720 170 0 1 {lab=RBL}
C {lab_pin.sym} 680 200 0 0 {lab=rwl}
C {lab_pin.sym} 720 230 0 1 {lab=rq2}
C {lab_pin.sym} 720 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MRD2 W=1 L=0.15 nf=1}
C {lab_pin.sym} 720 370 0 1 {lab=rq2}
C {lab_pin.sym} 680 400 0 0 {lab=VDD}
C {lab_pin.sym} 720 430 0 1 {lab=VSS}
C {lab_pin.sym} 720 400 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MRG3 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 1020 170 0 1 {lab=RBL}
C {lab_pin.sym} 980 200 0 0 {lab=rwl}
C {lab_pin.sym} 1020 230 0 1 {lab=rq3}
C {lab_pin.sym} 1020 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MRD3 W=1 L=0.15 nf=1}
C {lab_pin.sym} 1020 370 0 1 {lab=rq3}
C {lab_pin.sym} 980 400 0 0 {lab=VDD}
C {lab_pin.sym} 1020 430 0 1 {lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MRG4 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 1320 170 0 1 {lab=RBL}
C {lab_pin.sym} 1280 200 0 0 {lab=rwl}
C {lab_pin.sym} 1320 230 0 1 {lab=rq4}
C {lab_pin.sym} 1320 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MRD4 W=1 L=0.15 nf=1}
C {lab_pin.sym} 1320 370 0 1 {lab=rq4}
C {lab_pin.sym} 1280 400 0 0 {lab=VDD}
C {lab_pin.sym} 1320 430 0 1 {lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {lab=VSS}
T {11 idle cells: pass gates off, storing 1 on the RBL side} 40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MDG0 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 120 570 0 1 {lab=RBL}
C {lab_pin.sym} 80 600 0 0 {lab=VSS}
C {lab_pin.sym} 120 630 0 1 {lab=VDD}
C {lab_pin.sym} 120 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MDG1 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 420 570 0 1 {lab=RBL}
C {lab_pin.sym} 380 600 0 0 {lab=VSS}
C {lab_pin.sym} 420 630 0 1 {lab=VDD}
C {lab_pin.sym} 420 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MDG2 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 720 570 0 1 {lab=RBL}
C {lab_pin.sym} 680 600 0 0 {lab=VSS}
C {lab_pin.sym} 720 630 0 1 {lab=VDD}
C {lab_pin.sym} 720 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MDG3 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 1020 570 0 1 {lab=RBL}
C {lab_pin.sym} 980 600 0 0 {lab=VSS}
C {lab_pin.sym} 1020 630 0 1 {lab=VDD}
C {lab_pin.sym} 1020 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MDG4 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 1320 570 0 1 {lab=RBL}
C {lab_pin.sym} 1280 600 0 0 {lab=VSS}
C {lab_pin.sym} 1320 630 0 1 {lab=VDD}
C {lab_pin.sym} 1320 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MDG5 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 1620 570 0 1 {lab=RBL}
C {lab_pin.sym} 1580 600 0 0 {lab=VSS}
C {lab_pin.sym} 1620 630 0 1 {lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MDG6 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 120 770 0 1 {lab=RBL}
C {lab_pin.sym} 80 800 0 0 {lab=VSS}
C {lab_pin.sym} 120 830 0 1 {lab=VDD}
C {lab_pin.sym} 120 800 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MDG7 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 420 770 0 1 {lab=RBL}
C {lab_pin.sym} 380 800 0 0 {lab=VSS}
C {lab_pin.sym} 420 830 0 1 {lab=VDD}
C {lab_pin.sym} 420 800 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MDG8 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 2520 570 0 1 {lab=RBL}
C {lab_pin.sym} 2480 600 0 0 {lab=VSS}
C {lab_pin.sym} 2520 630 0 1 {lab=VDD}
C {lab_pin.sym} 2520 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MDG9 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 2820 570 0 1 {lab=RBL}
C {lab_pin.sym} 2780 600 0 0 {lab=VSS}
C {lab_pin.sym} 2820 630 0 1 {lab=VDD}
C {lab_pin.sym} 2820 600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 600 0 0 {name=MDG10 W=0.42 L=0.2 nf=1}
C {lab_pin.sym} 3120 570 0 1 {lab=RBL}
C {lab_pin.sym} 3080 600 0 0 {lab=VSS}
C {lab_pin.sym} 3120 630 0 1 {lab=VDD}
C {lab_pin.sym} 3120 600 0 1 {lab=VSS}
T {replica precharge: as one bitline's} 40 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPRE W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 1030 0 1 {lab=RBL}
C {lab_pin.sym} 80 1000 0 0 {lab=PCHB}
C {lab_pin.sym} 120 970 0 1 {lab=VDDP}
C {lab_pin.sym} 120 1000 0 1 {lab=VDDP}
T {detector: NOR of RBL and HOLD trips near VDD/2} 40 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MDP1 W=2 L=0.15 nf=1}
C {lab_pin.sym} 120 1230 0 1 {lab=dn1}
C {lab_pin.sym} 80 1200 0 0 {lab=HOLD}
C {lab_pin.sym} 120 1170 0 1 {lab=VDDP}
C {lab_pin.sym} 120 1200 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MDP2 W=2 L=0.15 nf=1}
C {lab_pin.sym} 420 1230 0 1 {lab=det}
C {lab_pin.sym} 380 1200 0 0 {lab=RBL}
C {lab_pin.sym} 420 1170 0 1 {lab=dn1}
C {lab_pin.sym} 420 1200 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MDN1 W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 1170 0 1 {lab=det}
C {lab_pin.sym} 680 1200 0 0 {lab=RBL}
C {lab_pin.sym} 720 1230 0 1 {lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MDN2 W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 1170 0 1 {lab=det}
C {lab_pin.sym} 980 1200 0 0 {lab=HOLD}
C {lab_pin.sym} 1020 1230 0 1 {lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {lab=VSS}
T {SAE buffer: 16 tails and 64 resets, about 120 fF} 40 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MB1P W=3 L=0.15 nf=1}
C {lab_pin.sym} 120 1430 0 1 {lab=sen}
C {lab_pin.sym} 80 1400 0 0 {lab=det}
C {lab_pin.sym} 120 1370 0 1 {lab=VDDP}
C {lab_pin.sym} 120 1400 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MB1N W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 420 1370 0 1 {lab=sen}
C {lab_pin.sym} 380 1400 0 0 {lab=det}
C {lab_pin.sym} 420 1430 0 1 {lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1400 0 0 {name=MB2P W=12 L=0.15 nf=2}
C {lab_pin.sym} 720 1430 0 1 {lab=SAE}
C {lab_pin.sym} 680 1400 0 0 {lab=sen}
C {lab_pin.sym} 720 1370 0 1 {lab=VDDP}
C {lab_pin.sym} 720 1400 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MB2N W=6 L=0.15 nf=2}
C {lab_pin.sym} 1020 1370 0 1 {lab=SAE}
C {lab_pin.sym} 980 1400 0 0 {lab=sen}
C {lab_pin.sym} 1020 1430 0 1 {lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {lab=VSS}
T {data bitline load, off as in a read: equalize, write driver, amplifier input} 40 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=MLEQ W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 1630 0 1 {lab=RBL}
C {lab_pin.sym} 80 1600 0 0 {lab=VDDP}
C {lab_pin.sym} 120 1570 0 1 {lab=VDDP}
C {lab_pin.sym} 120 1600 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MLWD W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 420 1570 0 1 {lab=RBL}
C {lab_pin.sym} 380 1600 0 0 {lab=VSS}
C {lab_pin.sym} 420 1630 0 1 {lab=VSS}
C {lab_pin.sym} 420 1600 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MLSA W=4 L=0.3 nf=1}
C {lab_pin.sym} 720 1570 0 1 {lab=VDDP}
C {lab_pin.sym} 680 1600 0 0 {lab=RBL}
C {lab_pin.sym} 720 1630 0 1 {lab=VDDP}
C {lab_pin.sym} 720 1600 0 1 {lab=VSS}
T {SAE held low by HOLD: the SAE buffer is unresolved while VDDP ramps. 2 um holds 120 fF under 0.1 V} 1240 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MSAEH W=2 L=0.15 nf=1}
C {lab_pin.sym} 1320 1370 0 1 {lab=SAE}
C {lab_pin.sym} 1280 1400 0 0 {lab=HOLD}
C {lab_pin.sym} 1320 1430 0 1 {lab=VSS}
C {lab_pin.sym} 1320 1400 0 1 {lab=VSS}
