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
P 4 5 -60 -60 60 -60 60 20 -60 20 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ACTB dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PBB dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=SAE dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=WLEN dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VDDP dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
T {ACTB} -55 -46 0 0 0.2 0.2 {}
T {PBB} -55 -26 0 0 0.2 0.2 {}
T {SAE} -55 -6 0 0 0.2 0.2 {}
T {WLEN} 55 -46 0 1 0.2 0.2 {}
T {VDDP} 55 -26 0 1 0.2 0.2 {}
T {VSS} 55 -6 0 1 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 25 0 0 0.25 0.25 {}
