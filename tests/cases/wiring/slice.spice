* hand-written extracted-style netlist
.subckt two BL BLB SAE VSS
X0 x_n SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
C0 BL VSS 2.0e-15
C1 BL SAE 500a
C2 SAE BL 0.25f
C3 BLB VSS 1.5f
C4 BLB
+ x_n 1e-16
.ends
.subckt other BL VSS
C0 BL VSS 9f
.ends
