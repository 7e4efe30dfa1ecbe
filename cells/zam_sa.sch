v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier} -400 -240 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 120 0 0 {name=p4 lab=Q}
C {opin.sym} -400 160 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {tail: resolves the larger pair in about 100 ps} 40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MTAIL W=3 L=0.15 nf=1}
C {lab_pin.sym} 120 -30 0 1 {lab=tail}
C {lab_pin.sym} 80 0 0 0 {lab=SAE}
C {lab_pin.sym} 120 30 0 1 {lab=VSS}
C {lab_pin.sym} 120 0 0 1 {lab=VSS}
T {input pair on the bitlines: 4/0.3 for about 4 mV sigma each} 40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MINP W=4 L=0.3 nf=1}
C {lab_pin.sym} 120 170 0 1 {lab=x1}
C {lab_pin.sym} 80 200 0 0 {lab=BL}
C {lab_pin.sym} 120 230 0 1 {lab=tail}
C {lab_pin.sym} 120 200 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MINN W=4 L=0.3 nf=1}
C {lab_pin.sym} 420 170 0 1 {lab=x2}
C {lab_pin.sym} 380 200 0 0 {lab=BLB}
C {lab_pin.sym} 420 230 0 1 {lab=tail}
C {lab_pin.sym} 420 200 0 1 {lab=VSS}
T {cross-coupled NMOS: refers to the input almost 1:1, so sized for offset too} 40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MLN W=2 L=0.3 nf=1}
C {lab_pin.sym} 120 370 0 1 {lab=outn}
C {lab_pin.sym} 80 400 0 0 {lab=outp}
C {lab_pin.sym} 120 430 0 1 {lab=x1}
C {lab_pin.sym} 120 400 0 1 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MLP W=2 L=0.3 nf=1}
C {lab_pin.sym} 420 370 0 1 {lab=outp}
C {lab_pin.sym} 380 400 0 0 {lab=outn}
C {lab_pin.sym} 420 430 0 1 {lab=x2}
C {lab_pin.sym} 420 400 0 1 {lab=VSS}
T {cross-coupled PMOS} 40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPN W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 630 0 1 {lab=outn}
C {lab_pin.sym} 80 600 0 0 {lab=outp}
C {lab_pin.sym} 120 570 0 1 {lab=VDDP}
C {lab_pin.sym} 120 600 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPP W=1 L=0.15 nf=1}
C {lab_pin.sym} 420 630 0 1 {lab=outp}
C {lab_pin.sym} 380 600 0 0 {lab=outn}
C {lab_pin.sym} 420 570 0 1 {lab=VDDP}
C {lab_pin.sym} 420 600 0 1 {lab=VDDP}
T {resets of outputs and inner nodes} 40 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MRON W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 830 0 1 {lab=outn}
C {lab_pin.sym} 80 800 0 0 {lab=SAE}
C {lab_pin.sym} 120 770 0 1 {lab=VDDP}
C {lab_pin.sym} 120 800 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MROP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 830 0 1 {lab=outp}
C {lab_pin.sym} 380 800 0 0 {lab=SAE}
C {lab_pin.sym} 420 770 0 1 {lab=VDDP}
C {lab_pin.sym} 420 800 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MRX1 W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 830 0 1 {lab=x1}
C {lab_pin.sym} 680 800 0 0 {lab=SAE}
C {lab_pin.sym} 720 770 0 1 {lab=VDDP}
C {lab_pin.sym} 720 800 0 1 {lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MRX2 W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 830 0 1 {lab=x2}
C {lab_pin.sym} 980 800 0 0 {lab=SAE}
C {lab_pin.sym} 1020 770 0 1 {lab=VDDP}
C {lab_pin.sym} 1020 800 0 1 {lab=VDDP}
T {output buffers: the only loads on outn and outp, equal; PMOS 1.26 in two fingers, the NMOS as before} 40 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MBUFNP W=1.26 L=0.15 nf=1}
C {lab_pin.sym} 120 1030 0 1 {lab=setq}
C {lab_pin.sym} 80 1000 0 0 {lab=outn}
C {lab_pin.sym} 120 970 0 1 {lab=VDDP}
C {lab_pin.sym} 120 1000 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MBUFNN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 1170 0 1 {lab=setq}
C {lab_pin.sym} 80 1200 0 0 {lab=outn}
C {lab_pin.sym} 120 1230 0 1 {lab=VSS}
C {lab_pin.sym} 120 1200 0 1 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MBUFPP W=1.26 L=0.15 nf=1}
C {lab_pin.sym} 420 1030 0 1 {lab=clearq}
C {lab_pin.sym} 380 1000 0 0 {lab=outp}
C {lab_pin.sym} 420 970 0 1 {lab=VDDP}
C {lab_pin.sym} 420 1000 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MBUFPN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 1170 0 1 {lab=clearq}
C {lab_pin.sym} 380 1200 0 0 {lab=outp}
C {lab_pin.sym} 420 1230 0 1 {lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {lab=VSS}
T {output inverters: NMOS-heavy, for the falling edge that drives the output driver; the PMOS only restores} 640 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MQBP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 1030 0 1 {lab=QB}
C {lab_pin.sym} 680 1000 0 0 {lab=setq}
C {lab_pin.sym} 720 970 0 1 {lab=VDDP}
C {lab_pin.sym} 720 1000 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MQBN W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 720 1170 0 1 {lab=QB}
C {lab_pin.sym} 680 1200 0 0 {lab=setq}
C {lab_pin.sym} 720 1230 0 1 {lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MQP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 1030 0 1 {lab=Q}
C {lab_pin.sym} 980 1000 0 0 {lab=clearq}
C {lab_pin.sym} 1020 970 0 1 {lab=VDDP}
C {lab_pin.sym} 1020 1000 0 1 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MQN W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 1020 1170 0 1 {lab=Q}
C {lab_pin.sym} 980 1200 0 0 {lab=clearq}
C {lab_pin.sym} 1020 1230 0 1 {lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {lab=VSS}
T {Q and QB: as a latch's after the read while SAE is high, both high while SAE is low; the output driver keeps the data} 40 1300 0 0 0.3 0.3 {}
