# Core of the macro
#
# Abuts the drawn blocks into zam_core, build/layout/zam_core.mag and .gds:
# four slices zam_slice4 along the bottom, four strips zam_strip4 on them,
# the replica column zam_replica_column left of strip 0 and the replica
# periphery zam_replica under it. Run after layout/zam_slice4.tcl,
# layout/zam_array.tcl and layout/zam_replica.tcl, from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/zam_core.tcl
#
# Frame: data slice 0 starts at x = 0, column c is centred at 3 + 6c, the
# slices span y = 0 to 20.93 and the strips sit on them. The replica column
# and its dummy slice column span x = -6.6 to -0.6; the 0.6 um gap keeps the
# dummy column's control lines off the slices'. The core draws only the
# short pieces across that gap and the replica wordline's riser.
# Coordinates are um.

set pitch 6.0
set hslice 20.93              ;# slice height, the strips' base
set gap 0.6
set xcolumn [expr {-$pitch - $gap}]
set H 1.35                    ;# the array's row pitch
set Hw 1.6                    ;# its well-break row
set hsa 14.07                 ;# amplifier height in the slice
set hwd 4.26                  ;# write driver height
set xrwl -13.05               ;# the replica periphery's RWL bus

# Painting helpers and the DRC report
source layout/paint.tcl

cd build/layout
foreach ext {mag gds ext} { file delete -force zam_core.$ext }
drc off

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}
# y of row r's wordline in the strip (rows mirrored in pairs)
proc wly {row} {
    global H Hw hslice
    set base [expr {$hslice + $Hw + $row * $H}]
    if {$row % 2 == 0} { return [expr {$base + $H - 0.385}] }
    return [expr {$base + 0.385}]
}

load zam_core

# blocks
for {set k 0} {$k < 4} {incr k} {
    place zam_slice4 xslice$k [expr {24 * $k}] 0
    place zam_strip4 xstrip$k [expr {24 * $k}] $hslice
}
place zam_replica xreplica 0 0
place zam_replica_column xcolumn $xcolumn $hslice

# wordlines and replica wordline across the gap, on metal1
for {set row 0} {$row <= 16} {incr row} {
    set y [wly $row]
    r m1 [expr {-$gap - 0.1}] [expr {$y - 0.115}] 0.1 [expr {$y + 0.115}]
}
# the array's VSS and VDD straps in the well-break row
r m1 [expr {-$gap - 0.1}] [expr {$hslice + 0.2}] 0.1 [expr {$hslice + 0.68}]
r m1 [expr {-$gap - 0.1}] [expr {$hslice + 0.85}] 0.1 [expr {$hslice + 1.15}]
# the slices' rails: the amplifier's VSS, VDDP and VDDP, its top VSS joined
# to the write driver's, and the write driver's VDDP joined to the precharge's
foreach {y0 y1} [list 0 0.48 3.71 4.19 5.46 5.94 13.59 [expr {$hsa + 0.52}] \
                     [expr {$hsa + 3.78}] [expr {$hsa + $hwd + 0.52}]] {
    r m1 [expr {-$gap - 0.1}] $y0 0.1 $y1
}
# n-well across the gap where the dummy column's VDDP wells face the slice's
r nwell -$gap 2.33 0 7.33
r nwell -$gap [expr {$hsa + 3.34}] 0 $hslice

# replica wordline: the periphery's bus up to the dummy row, then into the column
set ytop [wly 16]
r m2 [expr {$xrwl - 0.13}] [expr {$hslice - 0.5}] [expr {$xrwl + 0.13}] [expr {$ytop + 0.16}]
r via1 [expr {$xrwl - 0.13}] [expr {$ytop - 0.13}] [expr {$xrwl + 0.13}] [expr {$ytop + 0.13}]
r m1 [expr {$xrwl - 0.16}] [expr {$ytop - 0.13}] [expr {$xcolumn + 0.2}] [expr {$ytop + 0.13}]

# ports: wordlines at the column's left edge, where the row periphery meets them
for {set row 0} {$row < 16} {incr row} {
    set y [wly $row]
    pin WL$row m1 $xcolumn [expr {$y - 0.115}] [expr {$xcolumn + 0.5}] [expr {$y + 0.115}]
}
# the replica periphery's ports on its left edge
set xl -15.35
pin RWLB m1 $xl 6.23 [expr {$xl + 0.5}] 6.51
pin DONE m1 $xl 10.46 [expr {$xl + 0.5}] 10.74
pin HOLD m1 $xl 3.61 [expr {$xl + 0.5}] 3.89
pin RPCHB m1 $xl [expr {$hslice - 0.47}] [expr {$xl + 0.5}] [expr {$hslice - 0.19}]
# control lines and supplies at slice 0's left end
pin PCHB m1 0 [expr {$hsa + $hwd + 2.13}] 1.0 [expr {$hsa + $hwd + 2.41}]
pin WDEN m1 0 [expr {$hsa + 3.36}] 1.0 [expr {$hsa + 3.64}]
pin SAE m1 0 13.13 1.0 13.41
pin VDDP m1 0 [expr {$hsa + 3.78}] 1.0 [expr {$hsa + 4.26}]
pin VSS m1 0 0 1.0 0.48
pin VDD m1 0 [expr {$hslice + 0.85}] 0.5 [expr {$hslice + 1.15}]
# data in and amplifier outputs of every column
for {set column 0} {$column < 16} {incr column} {
    set x [expr {3 + 6 * $column}]
    pin D$column m2 [expr {$x - 2.33}] [expr {$hsa + 1.5}] [expr {$x - 2.07}] [expr {$hsa + 1.8}]
    pin Q$column m1 [expr {$x - 0.2}] 1.63 [expr {$x + 1.0}] 1.92
    pin QB$column m1 [expr {$x - 1.0}] 2.06 [expr {$x + 0.2}] 2.35
}
save zam_core

drc on
load zam_core
select top cell
drc style drc(full)
drc check
drc catchup
set count 0
foreach {rule places} [drc listall why] {
    incr count [llength $places]
    puts "  $rule :: [llength $places] [lrange $places 0 2]"
}
puts "DRC zam_core: $count"
gds write zam_core
quit -noprompt
