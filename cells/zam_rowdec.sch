v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Row decoder} -400 -300 0 0 0.6 0.6 {}
T {ports} -420 -60 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=A1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=A2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=A3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ACTB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SAE}
C {opin.sym} -400 240 0 0 {name=p7 lab=WLB0}
C {opin.sym} -400 280 0 0 {name=p8 lab=WLB1}
C {opin.sym} -400 320 0 0 {name=p9 lab=WLB2}
C {opin.sym} -400 360 0 0 {name=p10 lab=WLB3}
C {opin.sym} -400 400 0 0 {name=p11 lab=WLB4}
C {opin.sym} -400 440 0 0 {name=p12 lab=WLB5}
C {opin.sym} -400 480 0 0 {name=p13 lab=WLB6}
C {opin.sym} -400 520 0 0 {name=p14 lab=WLB7}
C {opin.sym} -400 560 0 0 {name=p15 lab=WLB8}
C {opin.sym} -400 600 0 0 {name=p16 lab=WLB9}
C {opin.sym} -400 640 0 0 {name=p17 lab=WLB10}
C {opin.sym} -400 680 0 0 {name=p18 lab=WLB11}
C {opin.sym} -400 720 0 0 {name=p19 lab=WLB12}
C {opin.sym} -400 760 0 0 {name=p20 lab=WLB13}
C {opin.sym} -400 800 0 0 {name=p21 lab=WLB14}
C {opin.sym} -400 840 0 0 {name=p22 lab=WLB15}
C {iopin.sym} -400 880 0 0 {name=p23 lab=VDDP}
C {iopin.sym} -400 920 0 0 {name=p24 lab=VSS}
T {address complements} 20 -160 0 0 0.3 0.3 {}
C {zam_inv.sym} 100 0 0 0 {name=xi0}
C {lab_pin.sym} 20 -40 0 0 {lab=A0}
C {lab_pin.sym} 180 -40 0 1 {lab=a0b}
C {lab_pin.sym} 180 -20 0 1 {lab=VDDP}
C {lab_pin.sym} 180 0 0 1 {lab=VSS}
C {zam_inv.sym} 100 140 0 0 {name=xi1}
C {lab_pin.sym} 20 100 0 0 {lab=A1}
C {lab_pin.sym} 180 100 0 1 {lab=a1b}
C {lab_pin.sym} 180 120 0 1 {lab=VDDP}
C {lab_pin.sym} 180 140 0 1 {lab=VSS}
C {zam_inv.sym} 100 280 0 0 {name=xi2}
C {lab_pin.sym} 20 240 0 0 {lab=A2}
C {lab_pin.sym} 180 240 0 1 {lab=a2b}
C {lab_pin.sym} 180 260 0 1 {lab=VDDP}
C {lab_pin.sym} 180 280 0 1 {lab=VSS}
C {zam_inv.sym} 100 420 0 0 {name=xi3}
C {lab_pin.sym} 20 380 0 0 {lab=A3}
C {lab_pin.sym} 180 380 0 1 {lab=a3b}
C {lab_pin.sym} 180 400 0 1 {lab=VDDP}
C {lab_pin.sym} 180 420 0 1 {lab=VSS}
T {low predecoder, settled before the edge} 420 -160 0 0 0.3 0.3 {}
C {zam_nand2.sym} 500 0 0 0 {name=xpa0}
C {lab_pin.sym} 420 -40 0 0 {lab=a1b}
C {lab_pin.sym} 420 -20 0 0 {lab=a0b}
C {lab_pin.sym} 580 -40 0 1 {lab=pab0}
C {lab_pin.sym} 580 -20 0 1 {lab=VDDP}
C {lab_pin.sym} 580 0 0 1 {lab=VSS}
C {zam_inv.sym} 900 0 0 0 {name=xqa0}
C {lab_pin.sym} 820 -40 0 0 {lab=pab0}
C {lab_pin.sym} 980 -40 0 1 {lab=pa0}
C {lab_pin.sym} 980 -20 0 1 {lab=VDDP}
C {lab_pin.sym} 980 0 0 1 {lab=VSS}
C {zam_nand2.sym} 500 140 0 0 {name=xpa1}
C {lab_pin.sym} 420 100 0 0 {lab=a1b}
C {lab_pin.sym} 420 120 0 0 {lab=A0}
C {lab_pin.sym} 580 100 0 1 {lab=pab1}
C {lab_pin.sym} 580 120 0 1 {lab=VDDP}
C {lab_pin.sym} 580 140 0 1 {lab=VSS}
C {zam_inv.sym} 900 140 0 0 {name=xqa1}
C {lab_pin.sym} 820 100 0 0 {lab=pab1}
C {lab_pin.sym} 980 100 0 1 {lab=pa1}
C {lab_pin.sym} 980 120 0 1 {lab=VDDP}
C {lab_pin.sym} 980 140 0 1 {lab=VSS}
C {zam_nand2.sym} 500 280 0 0 {name=xpa2}
C {lab_pin.sym} 420 240 0 0 {lab=A1}
C {lab_pin.sym} 420 260 0 0 {lab=a0b}
C {lab_pin.sym} 580 240 0 1 {lab=pab2}
C {lab_pin.sym} 580 260 0 1 {lab=VDDP}
C {lab_pin.sym} 580 280 0 1 {lab=VSS}
C {zam_inv.sym} 900 280 0 0 {name=xqa2}
C {lab_pin.sym} 820 240 0 0 {lab=pab2}
C {lab_pin.sym} 980 240 0 1 {lab=pa2}
C {lab_pin.sym} 980 260 0 1 {lab=VDDP}
C {lab_pin.sym} 980 280 0 1 {lab=VSS}
C {zam_nand2.sym} 500 420 0 0 {name=xpa3}
C {lab_pin.sym} 420 380 0 0 {lab=A1}
C {lab_pin.sym} 420 400 0 0 {lab=A0}
C {lab_pin.sym} 580 380 0 1 {lab=pab3}
C {lab_pin.sym} 580 400 0 1 {lab=VDDP}
C {lab_pin.sym} 580 420 0 1 {lab=VSS}
C {zam_inv.sym} 900 420 0 0 {name=xqa3}
C {lab_pin.sym} 820 380 0 0 {lab=pab3}
C {lab_pin.sym} 980 380 0 1 {lab=pa3}
C {lab_pin.sym} 980 400 0 1 {lab=VDDP}
C {lab_pin.sym} 980 420 0 1 {lab=VSS}
T {high predecoder, settled before the edge, and the groups' wordline enables: only the group read moves} 420 560 0 0 0.3 0.3 {}
C {zam_nand2.sym} 500 700 0 0 {name=xpb0}
C {lab_pin.sym} 420 660 0 0 {lab=a3b}
C {lab_pin.sym} 420 680 0 0 {lab=a2b}
C {lab_pin.sym} 580 660 0 1 {lab=pbb0}
C {lab_pin.sym} 580 680 0 1 {lab=VDDP}
C {lab_pin.sym} 580 700 0 1 {lab=VSS}
C {zam_rowenable.sym} 900 700 0 0 {name=xqb0}
C {lab_pin.sym} 820 660 0 0 {lab=ACTB}
C {lab_pin.sym} 820 680 0 0 {lab=pbb0}
C {lab_pin.sym} 820 700 0 0 {lab=SAE}
C {lab_pin.sym} 980 660 0 1 {lab=wlen0}
C {lab_pin.sym} 980 680 0 1 {lab=VDDP}
C {lab_pin.sym} 980 700 0 1 {lab=VSS}
C {zam_nand2.sym} 500 840 0 0 {name=xpb1}
C {lab_pin.sym} 420 800 0 0 {lab=a3b}
C {lab_pin.sym} 420 820 0 0 {lab=A2}
C {lab_pin.sym} 580 800 0 1 {lab=pbb1}
C {lab_pin.sym} 580 820 0 1 {lab=VDDP}
C {lab_pin.sym} 580 840 0 1 {lab=VSS}
C {zam_rowenable.sym} 900 840 0 0 {name=xqb1}
C {lab_pin.sym} 820 800 0 0 {lab=ACTB}
C {lab_pin.sym} 820 820 0 0 {lab=pbb1}
C {lab_pin.sym} 820 840 0 0 {lab=SAE}
C {lab_pin.sym} 980 800 0 1 {lab=wlen1}
C {lab_pin.sym} 980 820 0 1 {lab=VDDP}
C {lab_pin.sym} 980 840 0 1 {lab=VSS}
C {zam_nand2.sym} 500 980 0 0 {name=xpb2}
C {lab_pin.sym} 420 940 0 0 {lab=A3}
C {lab_pin.sym} 420 960 0 0 {lab=a2b}
C {lab_pin.sym} 580 940 0 1 {lab=pbb2}
C {lab_pin.sym} 580 960 0 1 {lab=VDDP}
C {lab_pin.sym} 580 980 0 1 {lab=VSS}
C {zam_rowenable.sym} 900 980 0 0 {name=xqb2}
C {lab_pin.sym} 820 940 0 0 {lab=ACTB}
C {lab_pin.sym} 820 960 0 0 {lab=pbb2}
C {lab_pin.sym} 820 980 0 0 {lab=SAE}
C {lab_pin.sym} 980 940 0 1 {lab=wlen2}
C {lab_pin.sym} 980 960 0 1 {lab=VDDP}
C {lab_pin.sym} 980 980 0 1 {lab=VSS}
C {zam_nand2.sym} 500 1120 0 0 {name=xpb3}
C {lab_pin.sym} 420 1080 0 0 {lab=A3}
C {lab_pin.sym} 420 1100 0 0 {lab=A2}
C {lab_pin.sym} 580 1080 0 1 {lab=pbb3}
C {lab_pin.sym} 580 1100 0 1 {lab=VDDP}
C {lab_pin.sym} 580 1120 0 1 {lab=VSS}
C {zam_rowenable.sym} 900 1120 0 0 {name=xqb3}
C {lab_pin.sym} 820 1080 0 0 {lab=ACTB}
C {lab_pin.sym} 820 1100 0 0 {lab=pbb3}
C {lab_pin.sym} 820 1120 0 0 {lab=SAE}
C {lab_pin.sym} 980 1080 0 1 {lab=wlen3}
C {lab_pin.sym} 980 1100 0 1 {lab=VDDP}
C {lab_pin.sym} 980 1120 0 1 {lab=VSS}
T {row gates: the group's WLEN on the device next to the output, the only input that moves at the edge} 1320 -160 0 0 0.3 0.3 {}
C {zam_rowgate.sym} 1400 0 0 0 {name=xr0}
C {lab_pin.sym} 1320 -40 0 0 {lab=wlen0}
C {lab_pin.sym} 1320 -20 0 0 {lab=pa0}
C {lab_pin.sym} 1480 -40 0 1 {lab=WLB0}
C {lab_pin.sym} 1480 -20 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 0 0 1 {lab=VSS}
C {zam_rowgate.sym} 1400 140 0 0 {name=xr1}
C {lab_pin.sym} 1320 100 0 0 {lab=wlen0}
C {lab_pin.sym} 1320 120 0 0 {lab=pa1}
C {lab_pin.sym} 1480 100 0 1 {lab=WLB1}
C {lab_pin.sym} 1480 120 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 140 0 1 {lab=VSS}
C {zam_rowgate.sym} 1400 280 0 0 {name=xr2}
C {lab_pin.sym} 1320 240 0 0 {lab=wlen0}
C {lab_pin.sym} 1320 260 0 0 {lab=pa2}
C {lab_pin.sym} 1480 240 0 1 {lab=WLB2}
C {lab_pin.sym} 1480 260 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 280 0 1 {lab=VSS}
C {zam_rowgate.sym} 1400 420 0 0 {name=xr3}
C {lab_pin.sym} 1320 380 0 0 {lab=wlen0}
C {lab_pin.sym} 1320 400 0 0 {lab=pa3}
C {lab_pin.sym} 1480 380 0 1 {lab=WLB3}
C {lab_pin.sym} 1480 400 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 420 0 1 {lab=VSS}
C {zam_rowgate.sym} 1400 560 0 0 {name=xr4}
C {lab_pin.sym} 1320 520 0 0 {lab=wlen1}
C {lab_pin.sym} 1320 540 0 0 {lab=pa0}
C {lab_pin.sym} 1480 520 0 1 {lab=WLB4}
C {lab_pin.sym} 1480 540 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 560 0 1 {lab=VSS}
C {zam_rowgate.sym} 1400 700 0 0 {name=xr5}
C {lab_pin.sym} 1320 660 0 0 {lab=wlen1}
C {lab_pin.sym} 1320 680 0 0 {lab=pa1}
C {lab_pin.sym} 1480 660 0 1 {lab=WLB5}
C {lab_pin.sym} 1480 680 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 700 0 1 {lab=VSS}
C {zam_rowgate.sym} 1400 840 0 0 {name=xr6}
C {lab_pin.sym} 1320 800 0 0 {lab=wlen1}
C {lab_pin.sym} 1320 820 0 0 {lab=pa2}
C {lab_pin.sym} 1480 800 0 1 {lab=WLB6}
C {lab_pin.sym} 1480 820 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 840 0 1 {lab=VSS}
C {zam_rowgate.sym} 1400 980 0 0 {name=xr7}
C {lab_pin.sym} 1320 940 0 0 {lab=wlen1}
C {lab_pin.sym} 1320 960 0 0 {lab=pa3}
C {lab_pin.sym} 1480 940 0 1 {lab=WLB7}
C {lab_pin.sym} 1480 960 0 1 {lab=VDDP}
C {lab_pin.sym} 1480 980 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 0 0 0 {name=xr8}
C {lab_pin.sym} 1720 -40 0 0 {lab=wlen2}
C {lab_pin.sym} 1720 -20 0 0 {lab=pa0}
C {lab_pin.sym} 1880 -40 0 1 {lab=WLB8}
C {lab_pin.sym} 1880 -20 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 0 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 140 0 0 {name=xr9}
C {lab_pin.sym} 1720 100 0 0 {lab=wlen2}
C {lab_pin.sym} 1720 120 0 0 {lab=pa1}
C {lab_pin.sym} 1880 100 0 1 {lab=WLB9}
C {lab_pin.sym} 1880 120 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 140 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 280 0 0 {name=xr10}
C {lab_pin.sym} 1720 240 0 0 {lab=wlen2}
C {lab_pin.sym} 1720 260 0 0 {lab=pa2}
C {lab_pin.sym} 1880 240 0 1 {lab=WLB10}
C {lab_pin.sym} 1880 260 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 280 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 420 0 0 {name=xr11}
C {lab_pin.sym} 1720 380 0 0 {lab=wlen2}
C {lab_pin.sym} 1720 400 0 0 {lab=pa3}
C {lab_pin.sym} 1880 380 0 1 {lab=WLB11}
C {lab_pin.sym} 1880 400 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 420 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 560 0 0 {name=xr12}
C {lab_pin.sym} 1720 520 0 0 {lab=wlen3}
C {lab_pin.sym} 1720 540 0 0 {lab=pa0}
C {lab_pin.sym} 1880 520 0 1 {lab=WLB12}
C {lab_pin.sym} 1880 540 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 560 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 700 0 0 {name=xr13}
C {lab_pin.sym} 1720 660 0 0 {lab=wlen3}
C {lab_pin.sym} 1720 680 0 0 {lab=pa1}
C {lab_pin.sym} 1880 660 0 1 {lab=WLB13}
C {lab_pin.sym} 1880 680 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 700 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 840 0 0 {name=xr14}
C {lab_pin.sym} 1720 800 0 0 {lab=wlen3}
C {lab_pin.sym} 1720 820 0 0 {lab=pa2}
C {lab_pin.sym} 1880 800 0 1 {lab=WLB14}
C {lab_pin.sym} 1880 820 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 840 0 1 {lab=VSS}
C {zam_rowgate.sym} 1800 980 0 0 {name=xr15}
C {lab_pin.sym} 1720 940 0 0 {lab=wlen3}
C {lab_pin.sym} 1720 960 0 0 {lab=pa3}
C {lab_pin.sym} 1880 940 0 1 {lab=WLB15}
C {lab_pin.sym} 1880 960 0 1 {lab=VDDP}
C {lab_pin.sym} 1880 980 0 1 {lab=VSS}
