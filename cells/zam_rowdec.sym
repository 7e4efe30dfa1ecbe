v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 320 -60 320 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
L 4 60 160 80 160 {}
L 4 60 180 80 180 {}
L 4 60 200 80 200 {}
L 4 60 220 80 220 {}
L 4 60 240 80 240 {}
L 4 60 260 80 260 {}
L 4 60 280 80 280 {}
L 4 60 300 80 300 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=A2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=A3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ACTB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=SAE dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=WLB0 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=WLB1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=WLB2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=WLB3 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=WLB4 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=WLB5 dir=out}
B 5 77.5 77.5 82.5 82.5 {name=WLB6 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=WLB7 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=WLB8 dir=out}
B 5 77.5 137.5 82.5 142.5 {name=WLB9 dir=out}
B 5 77.5 157.5 82.5 162.5 {name=WLB10 dir=out}
B 5 77.5 177.5 82.5 182.5 {name=WLB11 dir=out}
B 5 77.5 197.5 82.5 202.5 {name=WLB12 dir=out}
B 5 77.5 217.5 82.5 222.5 {name=WLB13 dir=out}
B 5 77.5 237.5 82.5 242.5 {name=WLB14 dir=out}
B 5 77.5 257.5 82.5 262.5 {name=WLB15 dir=out}
B 5 77.5 277.5 82.5 282.5 {name=VDDP dir=inout}
B 5 77.5 297.5 82.5 302.5 {name=VSS dir=inout}
T {A0} -55 -46 0 0 0.2 0.2 {}
T {A1} -55 -26 0 0 0.2 0.2 {}
T {A2} -55 -6 0 0 0.2 0.2 {}
T {A3} -55 14 0 0 0.2 0.2 {}
T {ACTB} -55 34 0 0 0.2 0.2 {}
T {SAE} -55 54 0 0 0.2 0.2 {}
T {WLB0} 55 -46 0 1 0.2 0.2 {}
T {WLB1} 55 -26 0 1 0.2 0.2 {}
T {WLB2} 55 -6 0 1 0.2 0.2 {}
T {WLB3} 55 14 0 1 0.2 0.2 {}
T {WLB4} 55 34 0 1 0.2 0.2 {}
T {WLB5} 55 54 0 1 0.2 0.2 {}
T {WLB6} 55 74 0 1 0.2 0.2 {}
T {WLB7} 55 94 0 1 0.2 0.2 {}
T {WLB8} 55 114 0 1 0.2 0.2 {}
T {WLB9} 55 134 0 1 0.2 0.2 {}
T {WLB10} 55 154 0 1 0.2 0.2 {}
T {WLB11} 55 174 0 1 0.2 0.2 {}
T {WLB12} 55 194 0 1 0.2 0.2 {}
T {WLB13} 55 214 0 1 0.2 0.2 {}
T {WLB14} 55 234 0 1 0.2 0.2 {}
T {WLB15} 55 254 0 1 0.2 0.2 {}
T {VDDP} 55 274 0 1 0.2 0.2 {}
T {VSS} 55 294 0 1 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 325 0 0 0.25 0.25 {}
