* Input latch
* Transparent while G is low, holding from G's rise. RB low forces Q low at
* once, whatever G does, so HOLDB clears the latch while VDDP ramps. RB loads
* HOLDB as the flops' resets did, and leaves HOLD, which clamps the wordlines,
* its own load.
.subckt zam_latch D G RB Q VDDP VSS

* local clock complement
xmgp gb G VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgn gb G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input clocked inverter, on while G is low
* PMOS doubled against its series pair, so the input settles alike both ways
xmip1 ip D VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmip2 mb G ip VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 mb gb in VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin1 in D foot VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper from Q back to the stored node, on while G is high
* minimum size: it only holds the node against leakage
xmkp1 kp Q VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2 mb gb kp VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn2 mb G kn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn1 kn Q foot VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset: RB low lifts the stored node and cuts both of its pull-downs
* The shared foot is twice the stacks' width, so it hardly slows them.
xmrp mb RB VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn foot RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
* drives about 10 fF: the decoder's complement and two predecoder gates
xmop Q mb VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon Q mb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
