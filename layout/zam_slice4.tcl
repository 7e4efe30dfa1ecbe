# Four-column periphery slice
#
# Draws zam_precharge, zam_wdrv and zam_sa from the schematics in cells/, and
# the slice zam_slice4 of four columns, into build/layout/CELL.mag and .gds.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/zam_slice4.tcl
#
# Column pitch 6.0 um. Each cell is one column wide, with x = 0 at the
# column's centre, and the column stacks from the array side down:
# precharge, write driver, sense amplifier. BL and BLB run through all three
# on metal2 at x = -2.65 and 2.65. Rails and control lines are metal1 across
# the whole pitch, so the columns abut. Coordinates are um.

set pitch 6.0
set edge [expr {$pitch / 2}]

# Painting helpers and the DRC report
source layout/paint.tcl

# Output folder
file mkdir build/layout
cd build/layout
foreach cell {zam_precharge zam_wdrv zam_sa zam_slice4} {
    foreach ext {mag gds ext} { file delete -force $cell.$ext }
}
drc off

# poly contact: half sizes of the poly pad (px py) and of the li pad (lx ly)
proc pcon {x y {px 0.165} {py 0.135} {lx 0.085} {ly 0.17}} {
    r poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r li [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
}
# rail of 0.48 um centred at y, with a tap row (psc or nsc) under it
proc rail {name type y} {
    global edge
    set well [expr {$type eq "psc" ? "psd" : "nsd"}]
    if {$name eq ""} {
        r m1 -$edge [expr {$y - 0.24}] $edge [expr {$y + 0.24}]
    } else {
        pin $name m1 -$edge [expr {$y - 0.24}] $edge [expr {$y + 0.24}]
    }
    r $well [expr {0.3 - $edge}] [expr {$y - 0.125}] [expr {$edge - 0.3}] [expr {$y + 0.125}]
    r $type [expr {0.42 - $edge}] [expr {$y - 0.085}] [expr {$edge - 0.42}] [expr {$y + 0.085}]
    r li [expr {0.34 - $edge}] [expr {$y - 0.085}] [expr {$edge - 0.34}] [expr {$y + 0.085}]
    r mcon [expr {0.42 - $edge}] [expr {$y - 0.085}] [expr {$edge - 0.42}] [expr {$y + 0.085}]
}
# bitline tracks through a cell of height h, with the VSS shields of the
# column boundaries (each half in the neighbour, which draws the same shape).
# A shield of 0.14 um takes no via; the array's well-break row ties it.
proc bitlines {h} {
    pin BL m2 -2.78 0 -2.52 $h
    pin BLB m2 2.52 0 2.78 $h
    rs m2 2.93 0 3.07 $h
    foreach x {-3.0 3.0} {
        box values ${x}um [expr {$h / 2}]um ${x}um [expr {$h / 2}]um
        label VSS c m2
    }
}
# The same, with the shields tied to a VSS rail at y by vias that the
# bitlines step 0.08 um inward around, from the cell's bottom edge to 0.66 um.
proc bitlines_tied {h y} {
    pin BL m2 -2.78 0.6 -2.52 $h
    pin BLB m2 2.52 0.6 2.78 $h
    rs m2 2.44 0 2.70 0.66
    rs m2 2.93 0 3.07 $h
    foreach x {-3.0 3.0} {
        r m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        r m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# ---------------------------------------------------------------
# Precharge and equalize: VDDP | MPL | BL | MEQ | BLB | MPR | VDDP
# ---------------------------------------------------------------
load zam_precharge
r nwell -$edge -0.2 $edge 2.6
# the tap sits 0.04 um up, clear of the write driver's tap below
rail VDDP nsc 0.28
r m1 -$edge 0 $edge 0.3
# pmos strip, W 1, L 0.15
r pdiff -0.79 0.9 0.79 1.9
foreach x {-0.645 -0.215 0.215 0.645} { dc pdc $x 0.96 1.84 }
foreach x {-0.43 0 0.43} { r poly [expr {$x - 0.075}] 0.77 [expr {$x + 0.075}] 2.1 }
rs li 0.56 0.24 0.73 1.0
# gates joined above to PCHB
r poly -0.505 2.0 0.505 2.2
pcon 0 2.27
mc 0 2.27
pin PCHB m1 -$edge 2.13 $edge 2.41
# BL and BLB to their tracks
bitlines 2.6
foreach s {-1 1} {
    mc [expr {0.215 * $s}] 1.4
    # the via sits inside the track, clear of the shield
    r m1 [expr {min(2.61 * $s, 0.07 * $s)}] 1.26 [expr {max(2.61 * $s, 0.07 * $s)}] 1.54
    v1 [expr {2.45 * $s}] 1.4
}
save zam_precharge

# ---------------------------------------------------------------
# Write driver: BL | WDEN | nbl | db | VSS | D | nblb | WDEN | BLB,
# with the D inverter on the left
# ---------------------------------------------------------------
load zam_wdrv
set xi -1.9
# the tap sits 0.04 um up, clear of the amplifier's tap below
rail VSS psc 0.28
r m1 -$edge 0 $edge 0.3
rail VDDP nsc 4.02
r nwell -$edge 2.37 [expr {$xi + 0.54}] 4.46
r nwell -$edge 3.34 $edge 4.46
# pull-down strip, W 1.5, L 0.15
r ndiff -0.935 1.5 0.935 3.0
foreach x {-0.79 0 0.79} { dc ndc $x 1.56 2.94 }
r li -0.085 0.24 0.085 1.6
# WDEN gates at the ends, joined above
rs poly 0.5 1.37 0.65 3.54
r poly -0.65 3.34 0.65 3.54
pcon 0 3.48
mc 0 3.48
pin WDEN m1 -$edge 3.36 $edge 3.64
# db and D gates, contacted below
rs poly 0.14 0.815 0.29 3.13
rs poly 0.14 0.815 0.715 1.085
foreach x {-0.55 0.55} { pcon $x 0.95; mc $x 0.95 }
# inverter: MIN W 0.42 below, MIP W 0.84 above, supplies on the left
r ndiff [expr {$xi - 0.36}] 1.5 [expr {$xi + 0.36}] 1.92
r pdiff [expr {$xi - 0.36}] 2.55 [expr {$xi + 0.36}] 3.39
foreach x {-0.215 0.215} {
    dc ndc [expr {$xi + $x}] 1.56 1.86
    dc pdc [expr {$xi + $x}] 2.61 3.33
}
r li [expr {$xi - 0.3}] 0.24 [expr {$xi - 0.13}] 1.6
r li [expr {$xi - 0.3}] 3.3 [expr {$xi - 0.13}] 4.02
r poly [expr {$xi - 0.075}] 1.37 [expr {$xi + 0.075}] 3.52
r poly [expr {$xi - 0.465}] 2.065 [expr {$xi + 0.075}] 2.335
pcon [expr {$xi - 0.3}] 2.2 0.165 0.135 0.165 0.085
r mcon [expr {$xi - 0.385}] 2.115 [expr {$xi - 0.215}] 2.285
# D on metal2 to both gates
v1 [expr {$xi - 0.3}] 2.2
v1 0.55 0.95
pin D m2 [expr {$xi - 0.43}] 0.82 [expr {$xi - 0.17}] 2.36
r m2 [expr {$xi - 0.43}] 0.82 0.71 1.08
# db on metal1 from the inverter to its gate
mc [expr {$xi + 0.215}] 1.71
mc [expr {$xi + 0.215}] 2.8
r m1 [expr {$xi + 0.1}] 0.81 [expr {$xi + 0.33}] 2.94
r m1 [expr {$xi + 0.1}] 0.81 -0.405 1.09
# BL and BLB on metal2 to their tracks; the shields tied to the VSS rail
bitlines_tied 4.26 0.3
foreach s {-1 1} {
    mc [expr {0.79 * $s}] 2.75
    v1 [expr {0.79 * $s}] 2.75
    w2 [expr {0.79 * $s}] 2.75 [expr {2.65 * $s}] 2.75
}
save zam_wdrv

# ---------------------------------------------------------------
# StrongARM sense amplifier. From the bottom: output buffers and NOR
# latch, reset PMOS, latch PMOS, latch NMOS, input pair, tail.
# Input pair and NMOS latch pair are common-centroid ABBA rows of
# one-gate and two-gate islands that mirror each other, so every
# finger sees the same diffusion; dummy poly at the row ends gives
# the outer fingers the 0.84 um poly neighbour that the inner ones see.
# ---------------------------------------------------------------
load zam_sa
# row heights
set yN 1.08                   ;# output NMOS, W 0.84 and 0.42
set y2 [expr {$yN + 0.695}]   ;# Q line
set y1 [expr {$y2 + 0.43}]    ;# QB line
set yP [expr {$y1 + 0.305}]   ;# output PMOS, W 0.42 and 0.63 per finger
set yB [expr {$yP + 1.44}]    ;# VDDP rail B
set yR [expr {$yB + 0.46}]    ;# reset PMOS, W 0.42
set yA [expr {$yR + 1.29}]    ;# VDDP rail A
set yL [expr {$yA + 0.41}]    ;# latch PMOS, W 0.5 per finger
set ya [expr {$yL + 0.82}]    ;# outp line
set yb [expr {$ya + 0.46}]    ;# outn line
set yn [expr {$yb + 0.29}]    ;# latch NMOS, W 1 per finger
set yI [expr {$yn + 1.91}]    ;# input pair, W 2 per finger
set yT [expr {$yI + 2.65}]    ;# tail, W 0.75 per finger
set yS [expr {$yT + 1.03}]    ;# SAE line
set yV [expr {$yS + 0.56}]    ;# top VSS rail
set h [expr {$yV + 0.24}]

# rails, wells and supply straps
rail VSS psc 0.24
rail VDDP nsc $yB
rail "" nsc $yA
rail "" psc $yV
r nwell -$edge [expr {$yP - 0.18}] $edge [expr {$yn - 0.35}]
rs m1 2.35 $yB 2.6 $yA
v2 -1.6 0.24
v2 -1.6 $yV
r m3 -1.8 0.04 -1.4 [expr {$yV + 0.2}]
bitlines $h

# output inverters, two a side: outn drives setq and QB on the left, outp
# clearq and Q on the right. Inner column, second inverter: VSS or VDDP |
# setq | QB; outer column, first inverter: VSS or VDDP | outn | setq, its
# PMOS with a second finger, setq | outn | VDDP. NMOS below the well, PMOS
# above, and their mirrors.
rs ndiff 0.135 $yN 0.855 [expr {$yN + 0.84}]
rs pdiff 0.135 $yP 0.855 [expr {$yP + 0.42}]
rs ndiff 1.28 $yN 2.0 [expr {$yN + 0.42}]
rs pdiff 1.28 $yP 2.43 [expr {$yP + 0.63}]
foreach s {-1 1} {
    foreach x {0.28 0.71} {
        dc ndc [expr {$s * $x}] [expr {$yN + 0.06}] [expr {$yN + 0.78}]
        dc pdc [expr {$s * $x}] [expr {$yP + 0.06}] [expr {$yP + 0.36}]
    }
    foreach x {1.425 1.855} { dc ndc [expr {$s * $x}] [expr {$yN + 0.06}] [expr {$yN + 0.36}] }
    foreach x {1.425 1.855 2.285} { dc pdc [expr {$s * $x}] [expr {$yP + 0.06}] [expr {$yP + 0.57}] }
}
# gates: the first inverter's from the input contact below, its second
# finger joined above the PMOS; the second inverter's from a bar between
# the rows, contacted beside the outp and outn drops
rs poly 1.565 0.655 1.715 [expr {$yP + 0.855}]
rs poly 1.995 [expr {$yP - 0.13}] 2.145 [expr {$yP + 0.855}]
rs poly 1.565 [expr {$yP + 0.705}] 2.145 [expr {$yP + 0.855}]
rs poly 0.42 [expr {$yN - 0.13}] 0.57 [expr {$yP + 0.55}]
set yG [expr {$yP - 0.33}]
rs poly 0.42 [expr {$yG - 0.135}] 1.315 [expr {$yG + 0.135}]
foreach s {-1 1} { pcon [expr {1.15 * $s}] $yG 0.165 0.135 0.165 0.085 }
# first inverter's output to the second's gate, on li between the rows
rs li 1.15 [expr {$yG - 0.085}] 1.94 [expr {$yG + 0.085}]
# supplies
rs li 0.195 0.24 0.365 [expr {$yN + 0.1}]
rs li 0.195 [expr {$yP + 0.32}] 0.365 $yB
rs li 1.34 0.24 1.51 [expr {$yN + 0.1}]
rs li 1.34 [expr {$yP + 0.53}] 1.51 $yB
rs li 2.2 [expr {$yP + 0.53}] 2.37 $yB
# outn and outp gates from below, to their metal2
foreach s {-1 1} {
    r poly [expr {min(1.565 * $s, 2.02 * $s)}] 0.655 [expr {max(1.565 * $s, 2.02 * $s)}] 0.925
    pcon [expr {1.855 * $s}] 0.79 0.165 0.135 0.165 0.085
    mc [expr {1.855 * $s}] 0.79
    v1 [expr {1.14 * $s}] 0.79
}
rs m1 0.98 0.645 2.0 0.935
# drains: each column joins its NMOS and PMOS on li
rs li 1.77 [expr {$yN + 0.4}] 1.94 [expr {$yP + 0.1}]
rs li 0.625 [expr {$yN + 0.74}] 0.795 [expr {$yP + 0.1}]
# QB on the left and Q on the right, each on a metal1 line to its pin
mc -0.71 $y1
mc 0.71 $y2
pin QB m1 -1.0 [expr {$y1 - 0.145}] 0.2 [expr {$y1 + 0.145}]
pin Q m1 -0.2 [expr {$y2 - 0.145}] 1.0 [expr {$y2 + 0.145}]

# reset PMOS: outn | RON | VDDP | RX1 | x1   x2 | RX2 | VDDP | ROP | outp
rs pdiff 0.135 $yR 1.285 [expr {$yR + 0.42}]
foreach x {0.28 0.71 1.14} {
    foreach s {-1 1} { dc pdc [expr {$s * $x}] [expr {$yR + 0.06}] [expr {$yR + 0.36}] }
}
foreach x {0.495 0.925} { rs poly [expr {$x - 0.075}] [expr {$yR - 0.13}] [expr {$x + 0.075}] [expr {$yR + 0.7}] }
r poly -1.0 [expr {$yR + 0.55}] 1.0 [expr {$yR + 0.7}]
pcon 0 [expr {$yR + 0.745}]
mc 0 [expr {$yR + 0.745}]
v2 0 [expr {$yR + 0.745}]
rs li 0.625 $yB 0.795 [expr {$yR + 0.1}]
foreach x {-1.14 -0.28 0.28 1.14} { mc $x [expr {$yR + 0.21}]; v1 $x [expr {$yR + 0.21}] }

# latch PMOS: VDDP | MPN | outn | outp | MPP | VDDP, four fingers of 0.5 um
rs pdiff 1.275 $yL 2.145 [expr {$yL + 0.5}]
rs pdiff 0.135 $yL 1.005 [expr {$yL + 0.5}]
foreach x {0.28 0.86 1.42 2.0} {
    foreach s {-1 1} { dc pdc [expr {$s * $x}] [expr {$yL + 0.06}] [expr {$yL + 0.44}] }
}
rs li 1.915 $yA 2.085 [expr {$yL + 0.1}]
rs li 0.195 $yA 0.365 [expr {$yL + 0.1}]

# latch NMOS: x1 | A | outn   outp | B | x2   x2 | B | outp   outn | A | x1
rs ndiff 1.275 $yn 2.145 [expr {$yn + 1.0}]
rs ndiff 0.135 $yn 1.005 [expr {$yn + 1.0}]
foreach x {0.28 0.86 1.42 2.0} {
    foreach s {-1 1} { dc ndc [expr {$s * $x}] [expr {$yn + 0.06}] [expr {$yn + 0.94}] }
}
# gates run on into the PMOS below: A (gate outp) at 1.71, B (gate outn) at 0.57
foreach {x yj} [list 0.57 $yb 1.71 $ya] {
    rs poly [expr {$x - 0.15}] [expr {$yj - 0.135}] [expr {$x + 0.15}] [expr {$yn + 1.13}]
    rs poly [expr {$x - 0.075}] [expr {$yL - 0.13}] [expr {$x + 0.075}] $yj
}
rs poly 2.7 [expr {$yn - 0.13}] 3.0 [expr {$yn + 1.13}]
# outn and outp from NMOS to PMOS drains
rs li 1.335 [expr {$yL + 0.1}] 1.505 [expr {$yn + 0.9}]
rs li 0.775 [expr {$yL + 0.1}] 0.945 [expr {$yn + 0.9}]
# cross-coupling on two metal1 lines
rs poly 1.635 [expr {$ya - 0.135}] 2.165 [expr {$ya + 0.135}]
rs poly 0.145 [expr {$yb - 0.165}] 0.645 [expr {$yb + 0.165}]
foreach s {-1 1} {
    pcon [expr {2.0 * $s}] $ya 0.165 0.135 0.165 0.085
    mc [expr {2.0 * $s}] $ya
    mc [expr {0.86 * $s}] $ya
    pcon [expr {0.28 * $s}] $yb 0.135 0.165 0.165 0.085
    mc [expr {0.28 * $s}] $yb
    mc [expr {1.42 * $s}] $yb
}
r m1 -2.145 [expr {$ya - 0.145}] 2.145 [expr {$ya + 0.145}]
r m1 -1.565 [expr {$yb - 0.145}] 1.565 [expr {$yb + 0.145}]
# outn and outp down to the resets and buffers, x1 and x2 to the resets
v1 -1.14 $yb
w2 -1.14 $yb -1.14 0.79
v1 1.14 $ya
w2 1.14 $ya 1.14 0.79
# x1 and x2 run down to the resets on metal2 at -0.5 and 0.5, mirror
# images of each other and far from the bitline tracks. Each bitline's
# coupling to an inner net then matches the other's to its mirror, so the
# falling nodes at SAE kick both floating bitlines alike.
mc 0.28 [expr {$yn + 0.75}]
v1 0.28 [expr {$yn + 0.75}]
w2 0.28 [expr {$yn + 0.75}] 0.5 [expr {$yn + 0.75}]
# x1 of the latch ends joined on metal1 across the latch, not by li
# beside the BL gates
foreach s {-1 1} { mc [expr {2.0 * $s}] [expr {$yn + 0.2}] }
v1 -0.5 [expr {$yn + 0.2}]
r m1 -2.145 [expr {$yn + 0.055}] 2.145 [expr {$yn + 0.345}]
v1 -0.5 [expr {$yI + 0.35}]
foreach s {-1 1} {
    w2 [expr {0.5 * $s}] [expr {$yI + 0.35}] [expr {0.5 * $s}] [expr {$yR + 0.21}]
    w2 [expr {0.5 * $s}] [expr {$yR + 0.21}] [expr {0.28 * $s}] [expr {$yR + 0.21}]
}

# x2 from the latch up to the input pair
set yj [expr {$yn + 1.36}]
rs li 0.195 [expr {$yn + 0.9}] 0.365 [expr {$yI + 0.1}]
r li -0.365 [expr {$yj - 0.085}] 0.365 [expr {$yj + 0.085}]

# input pair: x1 | A | tail | B | x2   x2 | B | tail | A | x1
rs ndiff 0.135 $yI 1.585 [expr {$yI + 2.0}]
foreach x {0.28 0.86 1.44} {
    foreach s {-1 1} { dc ndc [expr {$s * $x}] [expr {$yI + 0.06}] [expr {$yI + 1.94}] }
}
rs poly 1.0 [expr {$yn + 1.34}] 1.3 [expr {$yI + 2.13}]
rs poly 0.42 [expr {$yI - 0.13}] 0.72 [expr {$yI + 2.28}]
rs poly 2.14 [expr {$yI - 0.13}] 2.44 [expr {$yI + 2.13}]
# A (BL) gates joined below, to the BL track on metal2
r poly -1.3 [expr {$yn + 1.34}] 1.3 [expr {$yn + 1.49}]
pcon -1.05 [expr {$yn + 1.415}]
mc -1.05 [expr {$yn + 1.415}]
v1 -1.05 [expr {$yn + 1.415}]
w2 -2.65 [expr {$yn + 1.415}] -1.05 [expr {$yn + 1.415}]
# B (BLB) gates joined above, to the BLB track on metal2; the contact
# sits off the centre, clear of the SAE strap
r poly -0.72 [expr {$yI + 2.13}] 0.72 [expr {$yI + 2.28}]
pcon 0.2 [expr {$yI + 2.3}] 0.165 0.135 0.165 0.085
mc 0.2 [expr {$yI + 2.3}]
v1 0.2 [expr {$yI + 2.3}]
w2 0.2 [expr {$yI + 2.3}] 2.65 [expr {$yI + 2.3}]
# x1 of both halves joined
foreach s {-1 1} { mc [expr {1.44 * $s}] [expr {$yI + 0.35}] }
r m1 -1.44 [expr {$yI + 0.205}] 1.44 [expr {$yI + 0.495}]

# tail: VSS | T | tail | T | VSS, twice, under the input tails
rs ndiff 0.285 $yT 1.435 [expr {$yT + 0.75}]
foreach x {0.43 0.86 1.29} {
    foreach s {-1 1} { dc ndc [expr {$s * $x}] [expr {$yT + 0.06}] [expr {$yT + 0.69}] }
}
rs li 0.775 [expr {$yI + 1.9}] 0.945 [expr {$yT + 0.1}]
foreach s {-1 1} { mc [expr {0.86 * $s}] [expr {$yT + 0.375}] }
r m1 -0.86 [expr {$yT + 0.23}] 0.86 [expr {$yT + 0.52}]
rs li 0.345 [expr {$yT + 0.6}] 0.515 $yV
rs li 1.205 [expr {$yT + 0.6}] 1.375 $yV
# SAE gates joined above, to the SAE line and down to the resets
foreach x {0.645 1.075} { rs poly [expr {$x - 0.075}] [expr {$yT - 0.13}] [expr {$x + 0.075}] [expr {$yT + 1.03}] }
r poly -1.15 [expr {$yT + 0.88}] 1.15 [expr {$yT + 1.03}]
pcon 0 $yS 0.165 0.135 0.165 0.085
mc 0 $yS
pin SAE m1 -$edge [expr {$yS - 0.14}] $edge [expr {$yS + 0.14}]
# SAE runs down to the resets on metal3 near the centre: beside a bitline
# track its rising edge would kick one bitline more than the other
v2 0 $yS
r m3 -0.2 [expr {$yR + 0.545}] 0.2 [expr {$yS + 0.2}]
save zam_sa

# ---------------------------------------------------------------
# Slice: four columns, precharge on top, amplifier at the bottom
# ---------------------------------------------------------------
set hsa $h
set hwd 4.26
load zam_slice4
for {set col 0} {$col < 4} {incr col} {
    set x [expr {$edge + $col * $pitch}]
    foreach {cell y} [list zam_sa 0 zam_wdrv $hsa zam_precharge [expr {$hsa + $hwd}]] {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0
    }
    # VDDP of the amplifier to the write driver's rail, on metal3
    v2 [expr {$x + 2.0}] $yA
    v2 [expr {$x + 2.0}] [expr {$hsa + 4.02}]
    r m3 [expr {$x + 1.8}] [expr {$yA - 0.2}] [expr {$x + 2.2}] [expr {$hsa + 4.22}]
    # column ports
    pin BL$col m2 [expr {$x - 2.78}] 0 [expr {$x - 2.52}] 0.5
    pin BLB$col m2 [expr {$x + 2.52}] 0 [expr {$x + 2.78}] 0.5
    pin D$col m2 [expr {$x - 2.33}] [expr {$hsa + 1.5}] [expr {$x - 2.07}] [expr {$hsa + 1.8}]
    pin Q$col m1 [expr {$x - 0.2}] [expr {$y2 - 0.145}] [expr {$x + 1.0}] [expr {$y2 + 0.145}]
    pin QB$col m1 [expr {$x - 1.0}] [expr {$y1 - 0.145}] [expr {$x + 0.2}] [expr {$y1 + 0.145}]
}
# shared ports
pin VSS m1 0 0 1.0 0.48
pin SAE m1 0 [expr {$yS - 0.14}] 1.0 [expr {$yS + 0.14}]
pin WDEN m1 0 [expr {$hsa + 3.36}] 1.0 [expr {$hsa + 3.64}]
pin VDDP m1 0 [expr {$hsa + 3.78}] 1.0 [expr {$hsa + 4.26}]
pin PCHB m1 0 [expr {$hsa + $hwd + 2.13}] 1.0 [expr {$hsa + $hwd + 2.41}]
save zam_slice4

drc on
foreach cell {zam_precharge zam_wdrv zam_sa zam_slice4} { drcreport $cell; load $cell; gds write $cell }
quit -noprompt
