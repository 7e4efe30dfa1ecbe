v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Output driver and clamp} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SETB}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLEARB}
C {opin.sym} -400 80 0 0 {name=p3 lab=Q}
C {ipin.sym} -400 120 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {CLEARB inverter: PMOS-heavy for a fast rise of clear; its NMOS only restores} 40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIP W=3 L=0.15 nf=1}
C {lab_pin.sym} 120 30 0 1 {lab=clear}
C {lab_pin.sym} 80 0 0 0 {lab=CLEARB}
C {lab_pin.sym} 120 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 120 0 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {lab=clear}
C {lab_pin.sym} 380 0 0 0 {lab=CLEARB}
C {lab_pin.sym} 420 30 0 1 {lab=VSS}
C {lab_pin.sym} 420 0 0 1 {lab=VSS}
T {drivers: 10 fF in about 70 ps at ss; no HOLD device in series, since HOLD holds SAE low, and so SETB and CLEARB high} 40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MPD W=5 L=0.15 nf=1}
C {lab_pin.sym} 120 230 0 1 {lab=Q}
C {lab_pin.sym} 80 200 0 0 {lab=SETB}
C {lab_pin.sym} 120 170 0 1 {lab=VDDP}
C {lab_pin.sym} 120 200 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MND W=2 L=0.15 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=Q}
C {lab_pin.sym} 380 200 0 0 {lab=clear}
C {lab_pin.sym} 420 230 0 1 {lab=VSS}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
T {keeper: holds Q between reads; each side is cut while the driver opposing it is on, so it never fights them} 40 300 0 0 0.3 0.3 {}
T {minimum sizes: it only holds Q against leakage, and the clamp outpulls its series PMOS pair} 40 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MKIP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 430 0 1 {lab=qk}
C {lab_pin.sym} 80 400 0 0 {lab=Q}
C {lab_pin.sym} 120 370 0 1 {lab=VDDP}
C {lab_pin.sym} 120 400 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MKIN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 370 0 1 {lab=qk}
C {lab_pin.sym} 380 400 0 0 {lab=Q}
C {lab_pin.sym} 420 430 0 1 {lab=VSS}
C {lab_pin.sym} 420 400 0 1 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MKFP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 430 0 1 {lab=Q}
C {lab_pin.sym} 680 400 0 0 {lab=qk}
C {lab_pin.sym} 720 370 0 1 {lab=keep_up}
C {lab_pin.sym} 720 400 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 700 260 0 0 {name=MKCP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 290 0 1 {lab=keep_up}
C {lab_pin.sym} 680 260 0 0 {lab=clear}
C {lab_pin.sym} 720 230 0 1 {lab=VDDP}
C {lab_pin.sym} 720 260 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MKFN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 370 0 1 {lab=Q}
C {lab_pin.sym} 980 400 0 0 {lab=qk}
C {lab_pin.sym} 1020 430 0 1 {lab=keep_down}
C {lab_pin.sym} 1020 400 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MKCN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 510 0 1 {lab=keep_down}
C {lab_pin.sym} 980 540 0 0 {lab=SETB}
C {lab_pin.sym} 1020 570 0 1 {lab=VSS}
C {lab_pin.sym} 1020 540 0 1 {lab=VSS}
T {always-on clamp: holds Q low while HOLD is high, with VDDP off or ramping} 40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MCLAMP W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 570 0 1 {lab=Q}
C {lab_pin.sym} 80 600 0 0 {lab=HOLD}
C {lab_pin.sym} 120 630 0 1 {lab=VSS}
C {lab_pin.sym} 120 600 0 1 {lab=VSS}
