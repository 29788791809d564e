# Cupfir int1, the first integrator with its FIR taps, drawn with the kit's Magic device generators.
#   INT1_PARAMS=build/taps.spice INT1_OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# Lengths are in um. Wiring: Metal1 inside devices, Metal2 horizontal and Metal3 vertical inside a
# block, Metal4 between blocks, Metal5 and TopMetal1 for the MIM plates.

namespace eval int1 {
    variable cells {}
}

# SIZES OF THE TAP SCRIPT: .param name=value pairs of build/taps.spice, in um
proc int1::read_params {path} {
    set text [read [set f [open $path]]]; close $f
    set params {}
    foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $text] {
        dict set params $name [expr {$value * 1e6}]
    }
    return $params
}

# DRAWING
proc int1::rect {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}

# a straight wire of width w along its centre line
proc int1::wire {layer x0 y0 x1 y1 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0,$x1) - $h}] [expr {$y0 - $h}] [expr {max($x0,$x1) + $h}] [expr {$y0 + $h}]
    } else {
        rect $layer [expr {$x0 - $h}] [expr {min($y0,$y1) - $h}] [expr {$x0 + $h}] [expr {max($y0,$y1) + $h}]
    }
}

# a via stack from metal a up to metal b, an s by s square on every level (0.4 clears Metal2's area rule)
proc int1::via {a b x y {s 0.4}} {
    set h [expr {$s / 2.0}]
    for {set m $a} {$m < $b} {incr m} {
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# a port: metal and its label, in the cell being drawn
proc int1::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# DEVICES
# A generator cell is made once for each parameter set; its name is a hash of the parameters.
proc int1::device {generator args} {
    variable cells
    set key [list $generator {*}$args]
    if {![dict exists $cells $key]} {
        set here [cellname list self]
        dict set cells $key [magic::gencell_makecell sg13g2::$generator {*}$args]
        load $here
    }
    return [dict get $cells $key]
}

# an instance with its cell's origin at (x, y), orient one of 0 90 180 270 v h
proc int1::place {cell name x y {orient 0}} {
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# a new cell to draw in
# a new cell to draw in; Magic runs in an empty folder, so no cell is read from disk
proc int1::begin {name} {
    load $name
    box 0 0 0 0
}
