# Painting helpers of the layout scripts
#
# Sourced by layout/zam_slice4.tcl, zam_array.tcl, zam_replica.tcl and
# zam_core.tcl before they enter build/layout. Coordinates are um; each
# helper paints rectangles, and drcreport prints a cell's count of Magic's
# full-rule violations.

proc r {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# a rectangle and its mirror image about x = 0
proc rs {layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    r $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}
# diffusion contact column at x, with li over it
proc dc {type x y0 y1} {
    r $type [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    r li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
}
# li to metal1
proc mc {x y} {
    r li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
# metal1 to metal2, and metal2 to metal3
proc v1 {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc v2 {x y} {
    v1 $x $y
    r m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# metal2 wire, vertical or horizontal, 0.26 wide
proc w2 {x0 y0 x1 y1} {
    r m2 [expr {min($x0, $x1) - 0.13}] [expr {min($y0, $y1) - 0.13}] [expr {max($x0, $x1) + 0.13}] [expr {max($y0, $y1) + 0.13}]
}
# port label on a layer
proc pin {name layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
proc drcreport {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {k v} [drc listall why] {
        incr n [llength $v]
        puts "  $k :: [llength $v] [lrange $v 0 2]"
    }
    puts "DRC $cell: $n"
}
