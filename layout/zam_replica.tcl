# Replica periphery
#
# Draws zam_replica into build/layout/zam_replica.mag and .gds: a dummy slice
# column of the slice's own cells (zam_precharge, zam_wdrv, zam_sa) under the
# replica bitline, and to its left the detector, the SAE buffer and the
# replica wordline driver. Run after layout/zam_slice4.tcl, from the project
# root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/zam_replica.tcl
#
# The frame is the core's: data slice 0 starts at x = 0, the dummy column
# spans x = -6.6 to -0.6 (centre -3.6) and y = 0 to 20.93, with the
# precharge on top, as in a data column. The 0.6 um gap keeps its metal1
# control lines, tied to VSS or to PCHB, off the slices' lines. Coordinates
# are um.

set pitch 6.0
set edge [expr {$pitch / 2}]
set xc -3.6                   ;# dummy column centre
set xe -6.6                   ;# dummy column's left edge
set hsa 14.07                 ;# amplifier height
set hwd 4.26                  ;# write driver height
set top [expr {$hsa + $hwd + 2.6}]

# Painting helpers and the DRC report
source layout/paint.tcl

cd build/layout
foreach old [glob -nocomplain zam_replica.*] { file delete $old }
drc off

proc pcon {x y {px 0.165} {py 0.135} {lx 0.165} {ly 0.085}} {
    r poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r li [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
}
# via1 inside a 0.28 um metal1 line: the metal1 overhang only along the line
proc v1line {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# metal1 up to metal4
proc v3 {x y} {
    v2 $x $y
    r m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# metal1 line 0.28 wide between two x at y
proc h1 {x0 x1 y} {
    r m1 [expr {min($x0, $x1) - 0.145}] [expr {$y - 0.145}] [expr {max($x0, $x1) + 0.145}] [expr {$y + 0.145}]
}
# A strip of n gates, L 0.15, W w, from (x0, y0): contact columns at cx,
# gates at gx, every contact shared by its two neighbours
proc cx {x0 i} { expr {$x0 + 0.145 + 0.43 * $i} }
proc gx {x0 i} { expr {$x0 + 0.36 + 0.43 * $i} }
proc strip {type x0 y0 w n} {
    set diff [expr {$type eq "ndc" ? "ndiff" : "pdiff"}]
    r $diff $x0 $y0 [expr {$x0 + 0.29 + 0.43 * $n}] [expr {$y0 + $w}]
    for {set i 0} {$i <= $n} {incr i} { dc $type [cx $x0 $i] [expr {$y0 + 0.06}] [expr {$y0 + $w - 0.06}] }
    for {set i 0} {$i < $n} {incr i} {
        set x [gx $x0 $i]
        r poly [expr {$x - 0.075}] [expr {$y0 - 0.13}] [expr {$x + 0.075}] [expr {$y0 + $w + 0.13}]
    }
}
# vertical poly 0.15 wide at x
proc gpoly {x y0 y1} { r poly [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1 }
# gates i0..i1 of a strip joined by a poly bar from y0 to y1
proc gbar {x0 i0 i1 y0 y1} {
    r poly [expr {[gx $x0 $i0] - 0.075}] $y0 [expr {[gx $x0 $i1] + 0.075}] $y1
}

load zam_replica

# ---------------------------------------------------------------
# Dummy slice column: the slice's cells stacked as in a data column
# ---------------------------------------------------------------
foreach {cell y} [list zam_sa 0 zam_wdrv $hsa zam_precharge [expr {$hsa + $hwd}]] {
    box values ${xc}um ${y}um ${xc}um ${y}um
    getcell $cell child 0 0
}
# VDDP of the amplifier to the write driver's rail, on metal3, as in the slice
set yA 5.70
v2 [expr {$xc + 2.0}] $yA
v2 [expr {$xc + 2.0}] [expr {$hsa + 4.02}]
r m3 [expr {$xc + 1.8}] [expr {$yA - 0.2}] [expr {$xc + 2.2}] [expr {$hsa + 4.22}]
# SAE line to the VSS rail above it: the amplifier's tail stays off
r m1 $xe [expr {$hsa - 0.66}] [expr {$xe + 0.2}] [expr {$hsa - 0.48}]
# WDEN and D to VSS on metal2, clear of the bitline's stub to the driver
set xt [expr {$xc - 0.35}]
v1line $xt [expr {$hsa + 0.26}]
v1line $xt [expr {$hsa + 3.5}]
w2 $xt [expr {$hsa + 0.26}] $xt [expr {$hsa + 3.5}]
# bitlines leave the top edge for the replica column
pin RBL m2 [expr {$xc - 2.78}] [expr {$top - 0.5}] [expr {$xc - 2.52}] $top
pin RBLB m2 [expr {$xc + 2.52}] [expr {$top - 0.5}] [expr {$xc + 2.78}] $top

# ---------------------------------------------------------------
# Periphery left of the column: devices in strips between metal2
# buses on the left and the supply straps on the right
# ---------------------------------------------------------------
set xl -15.35                 ;# left edge
set x0 -9.76                  ;# strips of four gates
set xh -8.74                  ;# HOLD pull-down of RWL
set xq -11.87                 ;# DONE inverter
set xm -10.75                 ;# first SAE buffer stage
set xd -8.90                  ;# detector
set x2 -11.48                 ;# second SAE buffer stage PMOS, eight gates
set xs -7.3                   ;# supply strap
set yr 9.08                   ;# RBL tap, on the amplifier's BL stub
set yg 9.1                    ;# gate contacts between the NMOS and PMOS halves
set yv 7.3                    ;# VSS line of the first stages
array set bus {RWL -13.05 SAE -13.55 sen -14.05 RWLB -14.55 HOLD -15.05}

# supplies: VSS rail along the bottom, joining the column's; straps with
# their taps; the n-well over the PMOS half, joining the column's
r m1 $xl 0 $xe 0.48
r li [expr {$xl + 0.3}] 0.155 [expr {$xs + 0.165}] 0.325
r psd [expr {$xl + 0.28}] 0.035 [expr {$xs + 0.125}] 0.445
r psc [expr {$xl + 0.4}] 0.155 [expr {$xs + 0.085}] 0.325
for {set x [expr {$xl + 0.6}]} {$x < $xs} {set x [expr {$x + 0.5}]} {
    r mcon [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
}
r m1 [expr {$xs - 0.15}] 0 [expr {$xs + 0.15}] 7.765
r psd [expr {$xs - 0.125}] 0.115 [expr {$xs + 0.125}] 7.62
r psc [expr {$xs - 0.085}] 0.155 [expr {$xs + 0.085}] 7.5
r li [expr {$xs - 0.085}] 0.075 [expr {$xs + 0.085}] 7.58
for {set y 0.7} {$y < 7.5} {set y [expr {$y + 0.5}]} { mc $xs $y }
set ynw 9.2
r nwell $xl $ynw $xe $top
r m1 [expr {$xs - 0.15}] 9.95 [expr {$xs + 0.15}] 20.1
r nsd [expr {$xs - 0.125}] 9.58 [expr {$xs + 0.125}] 19.92
r nsc [expr {$xs - 0.085}] 9.7 [expr {$xs + 0.085}] 19.8
r li [expr {$xs - 0.085}] 9.62 [expr {$xs + 0.085}] 19.88
for {set y 11.0} {$y < 19.8} {set y [expr {$y + 0.5}]} { mc $xs $y }
r m1 [expr {$xs + 0.15}] 17.85 $xe 18.85
# VDDP on metal3 for the core, at the top left
v2 $xs 19.8
pin VDDP m3 $xl 19.6 [expr {$xs + 0.2}] 20.0
pin VSS m1 $xl 0 [expr {$xl + 0.5}] 0.48

# SAE buffer, second stage NMOS and SAE clamp:
# VSS | HOLD | SAE | sen | VSS | sen | SAE | sen | VSS, W 2
set y 0.9
strip ndc $x0 $y 2.0 4
foreach i {0 2 4} { r li [expr {[cx $x0 $i] - 0.085}] 0.24 [expr {[cx $x0 $i] + 0.085}] $y }
foreach i {1 3} { mc [cx $x0 $i] 1.9 }
h1 $bus(SAE) [cx $x0 3] 1.9
gbar $x0 1 3 3.0 3.2
pcon [gx $x0 2] 3.27
mc [gx $x0 2] 3.27
h1 $bus(sen) [gx $x0 2] 3.27
gpoly [gx $x0 0] 2.9 3.75
pcon [gx $x0 0] 3.75
mc [gx $x0 0] 3.75
h1 [expr {$xl + 0.145}] [gx $x0 0] 3.75

# RWL pull-downs: MWN VSS | RWLB | RWL, W 1.5, and MWHOLD RWL | HOLD | VSS, W 1
set y 4.5
strip ndc $x0 $y 1.5 1
strip ndc $xh $y 1.0 1
foreach x [list [cx $x0 1] [cx $xh 0]] { mc $x 4.75 }
h1 $bus(RWL) [cx $xh 0] 4.75
foreach x [list [cx $x0 0] [cx $xh 1]] { mc $x 5.25 }
h1 [cx $x0 0] $xs 5.25
gpoly [gx $xh 0] 5.5 5.87
pcon [gx $xh 0] 5.87
mc [gx $xh 0] 5.87
h1 $bus(HOLD) [gx $xh 0] 5.87
gpoly [gx $x0 0] 6.0 6.37
pcon [gx $x0 0] 6.37
mc [gx $x0 0] 6.37
h1 [expr {$xl + 0.145}] [gx $x0 0] 6.37

# First stages, three columns whose NMOS (below) and PMOS (above the
# n-well's edge) share their gate lines, with the gate contacts between
# the halves at yg. Every VSS contact reaches the VSS line at yv on li.
# DONE inverter: DONE | sen | VSS, W 1 (MDONEN) and DONE | sen | VDDP, W 2
strip ndc $xq 7.78 1.0 1
strip pdc $xq 9.42 2.0 1
r li [expr {[cx $xq 0] - 0.085}] 8.7 [expr {[cx $xq 0] + 0.085}] 9.5
r li [expr {[cx $xq 1] - 0.085}] 7.2 [expr {[cx $xq 1] + 0.085}] 7.9
mc [cx $xq 1] $yv
gpoly [gx $xq 0] 8.9 9.42
r poly [gx $xq 0] 9.03 [cx $xq 1] 9.17
pcon [cx $xq 1] $yg
mc [cx $xq 1] $yg
h1 $bus(sen) [cx $xq 1] $yg
mc [cx $xq 1] 11.0
mc [cx $xq 0] 10.6
h1 [expr {$xl + 0.145}] [cx $xq 0] 10.6

# first SAE buffer stage: sen | det | VSS | det | sen, W 1.5 (MB1N) and
# sen | det | VDDP, W 1 (MB1P); det's contact on a bar joining both gates
strip ndc $xm 7.28 1.5 2
strip pdc $xm 9.42 1.0 1
r li [expr {[cx $xm 0] - 0.085}] 8.7 [expr {[cx $xm 0] + 0.085}] 9.5
r li [expr {[cx $xm 1] - 0.085}] 7.2 [expr {[cx $xm 1] + 0.085}] 7.4
mc [cx $xm 1] $yv
foreach i {0 2} { mc [cx $xm $i] 8.5 }
h1 $bus(sen) [cx $xm 2] 8.5
gpoly [gx $xm 0] 8.9 9.42
gbar $xm 0 1 8.9 9.08
pcon [cx $xm 1] $yg
mc [cx $xm 1] $yg
mc [cx $xm 1] 10.2

# detector NMOS: VSS | HOLD | det | RBL | VSS, W 0.42 (MDH, MDN), and its
# PMOS on the RBL gate: det | RBL | VDDP, W 2.5 (MDP). det runs on li
# from the NMOS to the PMOS; the buffer's gate joins it on metal1 at yg.
strip ndc $xd 8.36 0.42 2
strip pdc [expr {$xd + 0.43}] 9.42 2.5 1
foreach i {0 2} {
    r li [expr {[cx $xd $i] - 0.085}] 7.2 [expr {[cx $xd $i] + 0.085}] 8.4
    mc [cx $xd $i] $yv
}
r li [expr {[cx $xd 1] - 0.085}] 8.7 [expr {[cx $xd 1] + 0.085}] 9.5
mc [cx $xd 1] $yg
h1 [cx $xm 1] [cx $xd 1] $yg
mc [cx $xd 2] 10.2
mc [cx $xd 2] 11.0
h1 [cx $xm 1] $xs 10.2
h1 [cx $xq 1] $xs 11.0
h1 [cx $xq 1] $xs $yv

# HOLD's gate leaves the detector NMOS downward and passes under the VSS
# contact's li to a contact beside the buffer; metal2 takes it down to the
# HOLD line of the RWL pull-down
set xhd -9.2
r poly [expr {[gx $xd 0] - 0.075}] 7.88 [expr {[gx $xd 0] + 0.075}] 8.36
r poly $xhd 7.88 [gx $xd 0] 8.03
pcon $xhd 7.95
mc $xhd 7.95
v1 $xhd 7.95
v1 $xhd 5.87
w2 $xhd 5.87 $xhd 7.95

# RBL from the column's track to the detector's gate, on metal1 under the
# dummy column's VSS shield; the via's metal2 stays inside the track
set xrbl -7.85
gpoly [gx $xd 1] 8.23 9.42
r poly [gx $xd 1] [expr {$yr - 0.165}] $xrbl [expr {$yr + 0.165}]
pcon $xrbl $yr 0.135 0.165
mc $xrbl $yr
set xtrack [expr {$xc - 2.65}]
h1 $xrbl $xtrack $yr
r m1 [expr {$xtrack - 0.16}] [expr {$yr - 0.13}] [expr {$xtrack + 0.16}] [expr {$yr + 0.13}]
r via1 [expr {$xtrack - 0.13}] [expr {$yr - 0.13}] [expr {$xtrack + 0.13}] [expr {$yr + 0.13}]
r m2 [expr {$xtrack - 0.13}] [expr {$yr - 0.16}] [expr {$xtrack + 0.13}] [expr {$yr + 0.16}]

# RWL driver PMOS, MWPH and MWP in series, W 3:
# VDDP | HOLD | rd | RWLB | RWL | RWLB | rd | HOLD | VDDP
set y 13.14
strip pdc $x0 $y 3.0 4
foreach i {0 4} { mc [cx $x0 $i] 13.6 }
h1 [cx $x0 0] $xs 13.6
foreach i {1 3} { mc [cx $x0 $i] 14.6 }
h1 [cx $x0 1] [cx $x0 3] 14.6
mc [cx $x0 2] 15.6
h1 $bus(RWL) [cx $x0 2] 15.6
gbar $x0 1 2 12.84 13.04
pcon [cx $x0 2] 12.77
mc [cx $x0 2] 12.77
h1 $bus(RWLB) [cx $x0 2] 12.77
foreach i {0 3} { gpoly [gx $x0 $i] 16.2 16.6 }
gbar $x0 0 3 16.5 16.7
pcon [cx $x0 2] 16.64
mc [cx $x0 2] 16.64
h1 $bus(HOLD) [cx $x0 2] 16.64

# SAE buffer, second stage PMOS in eight fingers, W 3 (MB2P):
# VDDP | sen | SAE | sen | VDDP | ... | sen | VDDP
set y 17.45
strip pdc $x2 $y 3.0 8
foreach i {0 2 4 6 8} { mc [cx $x2 $i] 17.9; mc [cx $x2 $i] 19.95 }
h1 [cx $x2 0] $xs 17.9
h1 [cx $x2 0] $xs 19.95
foreach i {1 3 5 7} { mc [cx $x2 $i] 18.95 }
h1 $bus(SAE) [cx $x2 7] 18.95
gbar $x2 0 7 17.15 17.35
pcon [cx $x2 2] 17.13
mc [cx $x2 2] 17.13
h1 $bus(sen) [cx $x2 2] 17.13

# buses
foreach {net y0 y1} [list HOLD 3.75 16.64 RWLB 6.37 12.77 sen 3.27 17.13 SAE 1.9 18.95 RWL 4.75 [expr {$top - 0.13}]] {
    w2 $bus($net) $y0 $bus($net) $y1
}
foreach {net ys} [list HOLD {3.75 5.87 16.64} RWLB {6.37 12.77} sen [list 3.27 8.5 $yg 17.13] SAE {1.9 18.95} RWL {4.75 15.6}] {
    foreach y $ys { v1 $bus($net) $y }
}

# SAE over the dummy column on metal4, down onto the metal3 SAE strap at the
# centre of data column 0 (x = 3): the gap between the dummy column's shield
# and slice 0's is too narrow for a via stack
set yS [expr {$hsa - 0.8}]
v3 $bus(SAE) $yS
r m4 [expr {$bus(SAE) - 0.2}] [expr {$yS - 0.2}] 3.2 [expr {$yS + 0.2}]
r m3 2.8 [expr {$yS - 0.31}] 3.2 [expr {$yS + 0.31}]
r via3 2.84 [expr {$yS - 0.16}] 3.16 [expr {$yS + 0.16}]
pin SAE m4 1.0 [expr {$yS - 0.2}] 2.0 [expr {$yS + 0.2}]

# ports on the left edge and the top
pin PCHB m1 $xl [expr {$top - 0.47}] $xe [expr {$top - 0.19}]
pin HOLD m1 $xl 3.61 [expr {$xl + 0.5}] 3.89
pin RWLB m1 $xl 6.23 [expr {$xl + 0.5}] 6.51
pin DONE m1 $xl 10.46 [expr {$xl + 0.5}] 10.74
pin RWL m2 [expr {$bus(RWL) - 0.13}] [expr {$top - 0.5}] [expr {$bus(RWL) + 0.13}] $top
save zam_replica

drc on
drcreport zam_replica
load zam_replica
gds write zam_replica
quit -noprompt
