v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Replica periphery} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RWLB}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PCHB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=HOLD}
C {opin.sym} -400 120 0 0 {name=p4 lab=SAE}
C {opin.sym} -400 140 0 0 {name=p10 lab=DONE}
C {iopin.sym} -400 160 0 0 {name=p5 lab=RBL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=RBLB}
C {opin.sym} -400 240 0 0 {name=p7 lab=RWL}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {replica wordline driver: same as a row's, cut off by HOLD; RWL runs up to the replica column's dummy row} 40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MWPH W=6 L=0.15 nf=3}
C {lab_pin.sym} 120 -170 0 1 {lab=rdrive}
C {lab_pin.sym} 80 -200 0 0 {lab=HOLD}
C {lab_pin.sym} 120 -230 0 1 {lab=VDDP}
C {lab_pin.sym} 120 -200 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MWP W=6 L=0.15 nf=3}
C {lab_pin.sym} 120 30 0 1 {lab=RWL}
C {lab_pin.sym} 80 0 0 0 {lab=RWLB}
C {lab_pin.sym} 120 -30 0 1 {lab=rdrive}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MWN W=1.5 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {lab=RWL}
C {lab_pin.sym} 380 0 0 0 {lab=RWLB}
C {lab_pin.sym} 420 30 0 1 {lab=VSS}
C {lab_pin.sym} 420 0 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MWHOLD W=1 L=0.15 nf=1}
C {lab_pin.sym} 720 -30 0 1 {lab=RWL}
C {lab_pin.sym} 680 0 0 0 {lab=HOLD}
C {lab_pin.sym} 720 30 0 1 {lab=VSS}
C {lab_pin.sym} 720 0 0 1 {lab=VSS}
T {detector: an inverter on RBL that trips near VDD/2; HOLD has a pull-down of its own} 40 100 0 0 0.3 0.3 {}
T {one 2.5 um pull-up: trips at 0.50 to 0.56 VDD; a wider one would load RBL more} 40 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MDP W=2.5 L=0.15 nf=1}
C {lab_pin.sym} 120 230 0 1 {lab=det}
C {lab_pin.sym} 80 200 0 0 {lab=RBL}
C {lab_pin.sym} 120 170 0 1 {lab=VDDP}
C {lab_pin.sym} 120 200 0 1 {lab=VDDP}
T {minimum NMOS: holds det low while RBL is precharged, and loads RBL little} 340 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MDN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=det}
C {lab_pin.sym} 380 200 0 0 {lab=RBL}
C {lab_pin.sym} 420 230 0 1 {lab=VSS}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
T {minimum NMOS: holds det low while VDDP ramps; RBL's precharge follows VDDP, so the pull-up stays off} 640 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MDH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 170 0 1 {lab=det}
C {lab_pin.sym} 680 200 0 0 {lab=HOLD}
C {lab_pin.sym} 720 230 0 1 {lab=VSS}
C {lab_pin.sym} 720 200 0 1 {lab=VSS}
T {SAE buffer: 77 fF of wire and 16 tails and 64 resets, about 190 fF; skewed for SAE's rise} 40 300 0 0 0.3 0.3 {}
T {first stage: 3 um pulls sen down; 1 um restores it, keeping det's load small} 40 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MB1P W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 430 0 1 {lab=sen}
C {lab_pin.sym} 80 400 0 0 {lab=det}
C {lab_pin.sym} 120 370 0 1 {lab=VDDP}
C {lab_pin.sym} 120 400 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB1N W=3 L=0.15 nf=2}
C {lab_pin.sym} 420 370 0 1 {lab=sen}
C {lab_pin.sym} 380 400 0 0 {lab=det}
C {lab_pin.sym} 420 430 0 1 {lab=VSS}
C {lab_pin.sym} 420 400 0 1 {lab=VSS}
T {second stage: 24 um into about 190 fF leaves the split just over its bar with six replica cells (sizing pass 8); 6 um, as SAE's fall only starts the precharge} 640 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MB2P W=24 L=0.15 nf=8}
C {lab_pin.sym} 720 430 0 1 {lab=SAE}
C {lab_pin.sym} 680 400 0 0 {lab=sen}
C {lab_pin.sym} 720 370 0 1 {lab=VDDP}
C {lab_pin.sym} 720 400 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MB2N W=6 L=0.15 nf=3}
C {lab_pin.sym} 1020 370 0 1 {lab=SAE}
C {lab_pin.sym} 980 400 0 0 {lab=sen}
C {lab_pin.sym} 1020 430 0 1 {lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {lab=VSS}
T {SAE held low by HOLD: the SAE buffer is unresolved while VDDP ramps. 2 um holds it under 0.1 V} 1240 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MSAEH W=2 L=0.15 nf=1}
C {lab_pin.sym} 1320 370 0 1 {lab=SAE}
C {lab_pin.sym} 1280 400 0 0 {lab=HOLD}
C {lab_pin.sym} 1320 430 0 1 {lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {lab=VSS}
T {DONE: the wordline's end, beside SAE's last stage from sen; it drives one gate of the control} 1240 440 0 0 0.3 0.3 {}
T {and its wire, so it rises before SAE} 1240 465 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MDONEP W=2 L=0.15 nf=1}
C {lab_pin.sym} 1320 530 0 1 {lab=DONE}
C {lab_pin.sym} 1280 500 0 0 {lab=sen}
C {lab_pin.sym} 1320 470 0 1 {lab=VDDP}
C {lab_pin.sym} 1320 500 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MDONEN W=1 L=0.15 nf=1}
C {lab_pin.sym} 1620 470 0 1 {lab=DONE}
C {lab_pin.sym} 1580 500 0 0 {lab=sen}
C {lab_pin.sym} 1620 530 0 1 {lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {lab=VSS}
T {dummy slice column: the slice's own cells, so RBL sees a data bitline's periphery and its precharge} 40 500 0 0 0.3 0.3 {}
T {precharge: the replica's, on RPCHB} 40 540 0 0 0.25 0.25 {}
C {zam_precharge.sym} 100 660 0 0 {name=xprecharge}
C {lab_pin.sym} 180 620 0 1 {lab=RBL}
C {lab_pin.sym} 180 640 0 1 {lab=RBLB}
C {lab_pin.sym} 20 620 0 0 {lab=PCHB}
C {lab_pin.sym} 180 660 0 1 {lab=VDDP}
T {write driver: held off, WDEN and D at VSS} 440 540 0 0 0.25 0.25 {}
C {zam_wdrv.sym} 500 660 0 0 {name=xwdrv}
C {lab_pin.sym} 580 620 0 1 {lab=RBL}
C {lab_pin.sym} 580 640 0 1 {lab=RBLB}
C {lab_pin.sym} 420 620 0 0 {lab=VSS}
C {lab_pin.sym} 420 640 0 0 {lab=VSS}
C {lab_pin.sym} 580 660 0 1 {lab=VDDP}
C {lab_pin.sym} 580 680 0 1 {lab=VSS}
T {amplifier: tail off, SAE at VSS; outputs unconnected} 840 540 0 0 0.25 0.25 {}
C {zam_sa.sym} 900 660 0 0 {name=xsa}
C {lab_pin.sym} 820 620 0 0 {lab=RBL}
C {lab_pin.sym} 820 640 0 0 {lab=RBLB}
C {lab_pin.sym} 820 660 0 0 {lab=VSS}
C {lab_pin.sym} 980 620 0 1 {lab=dummy_q}
C {lab_pin.sym} 980 640 0 1 {lab=dummy_qb}
C {lab_pin.sym} 980 660 0 1 {lab=VDDP}
C {lab_pin.sym} 980 680 0 1 {lab=VSS}
