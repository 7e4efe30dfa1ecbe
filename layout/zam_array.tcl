# Bitcell, four-column strip and replica column
#
# Draws the 6T bitcell zam_bitcell of cells/zam_bitcell.sch, the strip
# zam_strip4 (four columns of a well-break row, rows 0 to 15 and a dummy
# row) and the replica column zam_replica_column into
# build/layout/CELL.mag and .gds. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/zam_array.tcl
#
# The bitcell is a thin cell 6.0 um wide (the slice's column pitch) and
# 1.35 um tall, with x = 0 at the column's centre. Gates run across the
# cell on poly and diffusions along the column: left to right the BL pass
# gate and pull-down, the two pull-ups in the well at the centre, the
# right pull-down and the BLB pass gate. y = 0 is the edge with the
# bitline contacts, the substrate taps and the VSS strap; y = 1.35 the
# edge with the VSS and VDD contacts and the well tap. Rows are mirrored
# in pairs, so shapes centred on an edge are shared with the next row.
# Coordinates are um.

set pitch 6.0
set edge [expr {$pitch / 2}]
set H 1.35              ;# row pitch
set Hw 1.6              ;# well-break row
set rows 16

# Painting helpers and the DRC report
source layout/paint.tcl

# Output folder; the slice's cells stay
file mkdir build/layout
cd build/layout
foreach cell {zam_bitcell zam_bitcell_dummy zam_bitcell_replica zam_bitcell_idle
              zam_bitcell_replica_dummy zam_wellbreak zam_strip4 zam_replica_column} {
    foreach ext {mag gds ext} { file delete -force $cell.$ext }
}
drc off

# contact of 0.17 um (licon types, mcon) centred at x y
proc ct {type x y} {
    r $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# metal1 to metal2, the metal1 pad 0.32 um wide and 0.26 um tall: in place of
# paint.tcl's square pads, which the cell's tight rows leave no room for
proc v1 {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# plain label, for nets that benches probe
proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ---------------------------------------------------------------
# Bitcell and its variants. gate: how the pass gates' poly is reached
#   wl       poly contact to the WL metal1 line above it (data cells)
#   rwl      metal2 line at x = -0.8 through a via at y = 0 (replica cells)
#   vss      metal1 to the VSS pad at y = 0 (idle replica-column cells)
#   both     wl and rwl (the replica column's dummy cell joins the two)
# outer: 1 when the pass gates' outer terminals reach BL and BLB
# tie: q or qb tied to VDD on li (replica column)
# ---------------------------------------------------------------
proc bitcell {name gate outer tie} {
    global H edge
    load $name
    set top [expr {$H + 0.125}]

    # n-well with the pull-ups and the tap
    r nwell -1.08 -0.2 1.08 [expr {$H + 0.31}]
    # pass gate (0.42 wide under the bitline) and pull-down (1.0 wide)
    rs ndiff 2.44 -0.145 2.86 0.825
    rs ndiff 1.66 0.55 2.66 $top
    # pull-ups, 0.42 wide
    rs pdiff 0.48 0.635 0.9 $top
    # well tap at the centre, substrate taps at y = 0
    r nsd -0.205 [expr {$H - 0.125}] 0.205 [expr {$H + 0.125}]
    ct nsc 0 $H
    rs psd 1.24 -0.085 1.66 0.085
    foreach s {-1 1} { ct psc [expr {1.45 * $s}] 0 }

    # wordline poly, pass gates L = 0.2. In a data cell each pass gate's
    # poly runs from its contact out over the cell's edge, where it abuts
    # the next cell's; the replica column's cells have one line across,
    # contacted at the centre.
    if {$gate eq "wl"} {
        rs poly 1.835 0.14 $edge 0.34
        rs poly 1.835 0.105 2.165 0.375
        foreach s {-1 1} { ct pc [expr {2.0 * $s}] 0.24 }
        rs li 1.835 0.155 2.165 0.325
        rs li 1.915 0.155 2.085 0.47
        foreach s {-1 1} { ct mcon [expr {2.0 * $s}] 0.385 }
    } else {
        r poly -$edge 0.14 $edge 0.34
        r poly -0.165 0.105 0.165 0.375
        ct pc 0 0.24
        r li -0.165 0.155 0.165 0.325
    }
    # inverter gates, L = 0.15: the left one (qb) is contacted between its
    # devices from above, the right one (q) at the centre from below
    r poly -2.79 0.9 -0.35 1.05
    r poly -0.065 0.9 2.79 1.05
    r poly -0.065 0.625 0.265 1.05
    ct pc 0.1 0.76
    r poly -1.465 0.965 -1.135 1.235
    ct pc -1.3 1.1

    # diffusion contacts
    foreach s {-1 1} {
        ct ndc [expr {2.65 * $s}] 0
        ct ndc [expr {2.5 * $s}] 0.76
        ct ndc [expr {2.16 * $s}] $H
        ct pdc [expr {0.69 * $s}] 0.76
        ct pdc [expr {0.69 * $s}] $H
    }

    # li: bitline and tap pads, q and qb, supplies
    rs li 2.565 -0.165 2.735 0.165
    rs li 1.365 -0.165 1.535 0.165
    r li -2.715 0.675 0.265 0.845
    r li 0.525 0.675 2.715 0.845
    r li -1.465 1.015 -1.135 1.185
    rs li 1.715 [expr {$H - 0.085}] 2.325 [expr {$H + 0.085}]
    r li -0.855 [expr {$H - 0.085}] 0.855 [expr {$H + 0.085}]
    if {$tie ne "q"} { tag q li -1.6 0.76 }
    if {$tie ne "qb"} { tag qb li 1.6 0.76 }

    # qb to the left gate over a metal1 bridge, held 0.35 um above the WL
    # line but where it drops to qb's li
    ct mcon 1.3 0.76
    ct mcon -1.3 1.1
    r m1 -1.445 0.85 1.445 1.08
    r m1 1.155 0.645 1.445 1.08
    r m1 -1.445 0.85 -1.155 1.215

    # supplies: VSS pads and VDD pad at y = H, taps at y = 0
    foreach s {-1 1} {
        ct mcon [expr {1.8 * $s}] $H
        v1 [expr {1.8 * $s}] $H
        ct mcon [expr {1.45 * $s}] 0
        v1 [expr {1.8 * $s}] 0
    }
    ct mcon 0 $H
    v1 0 $H

    # bitline contacts
    if {$outer} {
        foreach s {-1 1} {
            ct mcon [expr {2.65 * $s}] 0
            v1 [expr {2.65 * $s}] 0
        }
    }

    # pass gates' poly
    if {$gate eq "both"} {
        r li -0.085 0.155 0.085 0.47
        ct mcon 0 0.385
    }
    if {$gate in {rwl both}} {
        r li -0.885 0.155 0.165 0.325
        r li -0.885 -0.085 -0.715 0.325
        ct mcon -0.8 0
        v1 -0.8 0
    }
    if {$gate eq "vss"} {
        r li -0.165 0.155 0.885 0.325
        r li 0.715 -0.085 0.885 0.325
        ct mcon 0.8 0
        r m1 0.64 -0.13 1.96 0.13
    }
    if {$gate eq "wl"} {
        # VSS strap joining both VSS lines
        r m1 -1.96 -0.13 1.96 0.13
    } else {
        # taps to the VSS lines
        rs m1 1.305 -0.13 1.96 0.13
    }

    # ties of the replica column, li from the drain to the VDD li
    if {$tie eq "q"} { r li -0.775 0.675 -0.605 $H }
    if {$tie eq "qb"} { r li 0.605 0.675 0.775 $H }

    # vertical metal2: shields, bitlines, VSS, VDD
    set y0 -0.16
    set y1 [expr {$H + 0.16}]
    rs m2 2.93 $y0 3.07 $y1
    rs m2 1.67 $y0 1.93 $y1
    pin BL m2 -2.78 $y0 -2.52 $y1
    pin BLB m2 2.52 $y0 2.78 $y1
    pin WL m1 -$edge 0.27 $edge 0.5
    pin VDD m2 -0.13 $y0 0.13 $y1
    pin VSS m2 -1.93 $y0 -1.67 $y1
    foreach x {-3.0 1.8 3.0} { tag VSS m2 $x [expr {$H / 2}] }
    save $name
}

bitcell zam_bitcell wl 1 ""
bitcell zam_bitcell_dummy wl 0 ""
bitcell zam_bitcell_replica rwl 1 qb
bitcell zam_bitcell_idle vss 1 q
bitcell zam_bitcell_replica_dummy both 0 ""

# ---------------------------------------------------------------
# Well-break row of one column (x = 0 at its centre, 1.6 um tall):
# keeps the array's n-wells 1.29 um above the slice's VDDP well at
# y = 0, and carries the substrate taps under a VSS strap, a VDD strap,
# and the vias that tie the shields and the VSS lines. The bitlines
# step 0.08 um inward around each shield's via.
# ---------------------------------------------------------------
load zam_wellbreak
set yv 0.44
set yd 1.0
# the straps reach 0.16 um past the column's edges, over the shields' vias
set me [expr {$edge + 0.16}]
r m1 -$me 0.2 $me 0.68
r psd [expr {0.3 - $edge}] [expr {$yv - 0.125}] [expr {$edge - 0.3}] [expr {$yv + 0.125}]
r psc [expr {0.42 - $edge}] [expr {$yv - 0.085}] [expr {$edge - 0.42}] [expr {$yv + 0.085}]
r li [expr {0.34 - $edge}] [expr {$yv - 0.085}] [expr {$edge - 0.34}] [expr {$yv + 0.085}]
r mcon [expr {0.42 - $edge}] [expr {$yv - 0.085}] [expr {$edge - 0.42}] [expr {$yv + 0.085}]
r m1 -$me [expr {$yd - 0.15}] $me [expr {$yd + 0.15}]
foreach s {-1 1} {
    # shield tie
    set x [expr {3.0 * $s}]
    r via1 [expr {$x - 0.13}] [expr {$yv - 0.13}] [expr {$x + 0.13}] [expr {$yv + 0.13}]
    r m2 [expr {$x - 0.13}] [expr {$yv - 0.16}] [expr {$x + 0.13}] [expr {$yv + 0.16}]
    # down to the bottom edge, where the slice's shield continues it to its VSS rail
    r m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $Hw
    # VSS line
    v1 [expr {1.8 * $s}] $yv
    rs m2 1.67 $yv 1.93 $Hw
}
v1 0 $yd
r m2 -0.13 $yd 0.13 $Hw
# bitlines stepped inward around the shield vias
proc stepped {name s} {
    global Hw
    set a [expr {-2.78 * $s}]; set b [expr {-2.52 * $s}]
    set c [expr {-2.70 * $s}]; set d [expr {-2.44 * $s}]
    r m2 [expr {min($a, $b)}] 0 [expr {max($a, $b)}] 0.14
    r m2 [expr {min($c, $d)}] 0 [expr {max($c, $d)}] 0.8
    r m2 [expr {min($a, $b)}] 0.74 [expr {max($a, $b)}] $Hw
    pin $name m2 [expr {min($a, $b)}] 0 [expr {max($a, $b)}] 0.14
}
stepped BL 1
stepped BLB -1
pin VSS m1 -$edge 0.2 $edge 0.68
pin VDD m1 -$edge [expr {$yd - 0.15}] $edge [expr {$yd + 0.15}]
save zam_wellbreak

# ---------------------------------------------------------------
# Placement of a column of rows above its well break, at centre xc.
# Even rows are flipped, so rows 0|1 share their bitline edge, 1|2 their
# supply edge, and the dummy row 16 has its bitline edge at the top.
# cells: the cell of each row 0..16; names: the instance name of each.
# ---------------------------------------------------------------
proc column {xc cells names} {
    global H Hw
    box values ${xc}um 0um ${xc}um 0um
    getcell zam_wellbreak child 0 0
    for {set row 0} {$row <= 16} {incr row} {
        set y [expr {$Hw + $row * $H}]
        if {$row % 2 == 0} {
            set y [expr {$y + $H}]
            box values ${xc}um ${y}um ${xc}um ${y}um
            getcell [lindex $cells $row] v child 0 0
        } else {
            box values ${xc}um ${y}um ${xc}um ${y}um
            getcell [lindex $cells $row] child 0 0
        }
        identify [lindex $names $row]
    }
}
# y of row r's wordline (its metal1 centre)
proc wly {row} {
    global H Hw
    set base [expr {$Hw + $row * $H}]
    if {$row % 2 == 0} { return [expr {$base + $H - 0.385}] }
    return [expr {$base + 0.385}]
}

# ---------------------------------------------------------------
# Strip: four columns, x from 0 to 24, column c centred at 3 + 6c
# ---------------------------------------------------------------
load zam_strip4
for {set c 0} {$c < 4} {incr c} {
    set cells {}
    set names {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend cells zam_bitcell
        lappend names xr${row}c${c}
    }
    lappend cells zam_bitcell_dummy
    lappend names xd${c}
    column [expr {3 + 6 * $c}] $cells $names
}
set width [expr {4 * $pitch}]
for {set c 0} {$c < 4} {incr c} {
    set x [expr {3 + 6 * $c}]
    pin BL$c m2 [expr {$x - 2.78}] 0 [expr {$x - 2.52}] 0.14
    pin BLB$c m2 [expr {$x + 2.52}] 0 [expr {$x + 2.78}] 0.14
}
for {set row 0} {$row <= $rows} {incr row} {
    set y [wly $row]
    set name [expr {$row < $rows ? "WL$row" : "RWL"}]
    pin $name m1 0 [expr {$y - 0.115}] 0.5 [expr {$y + 0.115}]
    r m1 [expr {$width - 0.5}] [expr {$y - 0.115}] $width [expr {$y + 0.115}]
    label $name c m1
}
pin VSS m1 0 0.2 0.5 0.68
pin VDD m1 0 0.85 0.5 1.15
save zam_strip4

# ---------------------------------------------------------------
# Replica column: one pitch, x from 0 to 6, centred at 3. Rows 0 to 9
# idle (pass gates at VSS, q tied to VDD), rows 10 to 15 the replica
# cells (pass gates on RWL, qb tied to VDD), the dummy row on RWL. The
# data wordlines pass over on metal1 and touch no gate here; RWL reaches
# the replica cells' gates on a metal2 line at x = 2.2, which the dummy
# cell joins to the RWL metal1 line.
# ---------------------------------------------------------------
load zam_replica_column
set first 10                  ;# first replica cell; rows 10 and 11 share their bitline edge
set cells {}
set names {}
for {set row 0} {$row < $rows} {incr row} {
    lappend cells [expr {$row < $first ? "zam_bitcell_idle" : "zam_bitcell_replica"}]
    lappend names xr${row}
}
lappend cells zam_bitcell_replica_dummy
lappend names xd
column 3 $cells $names
# RWL line from the row 10|11 edge, where the first replica cells' vias sit, to the top
set ylow [expr {$Hw + 11 * $H - 0.16}]
set ytop [expr {$Hw + 17 * $H + 0.16}]
r m2 [expr {3 - 0.93}] $ylow [expr {3 - 0.67}] $ytop
# The idle cells are alike and so are the replica cells, so the LVS match
# cannot name their nodes: labels in the top cell name the node that each
# holds against its tie (qb of an idle cell, q of a replica cell).
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$Hw + $row * $H + ($row % 2 == 0 ? $H - 0.76 : 0.76)}]
    set x [expr {$row < $first ? 3 + 1.6 : 3 - 1.6}]
    r li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    label [expr {$row < $first ? "xr${row}_qb" : "xr${row}_q"}] c li
}
pin RBL m2 [expr {3 - 2.78}] 0 [expr {3 - 2.52}] 0.14
pin RBLB m2 [expr {3 + 2.52}] 0 [expr {3 + 2.78}] 0.14
for {set row 0} {$row <= $rows} {incr row} {
    set y [wly $row]
    set name [expr {$row < $rows ? "WL$row" : "RWL"}]
    pin $name m1 0 [expr {$y - 0.115}] 0.5 [expr {$y + 0.115}]
}
pin VSS m1 0 0.2 0.5 0.68
pin VDD m1 0 0.85 0.5 1.15
save zam_replica_column

drc on
foreach cell {zam_bitcell zam_strip4 zam_replica_column} { drcreport $cell; load $cell; gds write $cell }
quit -noprompt
