# Lengths are in um. Metal2 runs horizontal and Metal3 vertical inside a block, Metal4 between
# blocks, and Metal5 and TopMetal1 carry the MIM plates.

namespace eval int1 {
    variable cells {}
    variable hints {}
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

    # Magic's GDS leaves out a resistor's EXTBlock (111/0), without which LVS finds no resistor,
    # so the cell that holds it gets the layer as a mask hint, 0.18 beyond the poly
    if {[string match rppd_* $cell]} {
        lassign [box values] x0 y0 x1 y1
        # property acts on the selected instance's cell while there is one, reads back empty and
        # takes at most 2048 characters, so resistors side by side share one rectangle
        variable hints
        select clear
        set here [cellname list self]
        set rect [list [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
        set merged {}
        if {[dict exists $hints $here]} {
            foreach {a0 b0 a1 b1} [dict get $hints $here] {
                lassign $rect x0 y0 x1 y1
                if {$b0 == $y0 && $b1 == $y1 && $a0 <= $x1 + 2.0 && $x0 <= $a1 + 2.0} {
                    set rect [list [expr {min($a0, $x0)}] $y0 [expr {max($a1, $x1)}] $y1]
                } else {
                    lappend merged $a0 $b0 $a1 $b1
                }
            }
        }
        dict set hints $here [concat $merged $rect]
        property MASKHINTS_EXTBLOCK [dict get $hints $here]
    }
}

# a new cell to draw in; Magic runs in an empty folder, so no cell is read from disk
proc int1::begin {name} {
    load $name
    box 0 0 0 0
}

# TOP CELL
# The FIR taps lie at the bottom, a channel above them, and OTA1 and the bank side by side above
# the channel. Nets between blocks run in the channel on Metal4 tracks, each pin dropping to its
# track in Metal3; every other pin is a port where it stands.
namespace eval int1 {
    variable channel_nets {vgp vgn x1p x1n mode vdd vss}
    variable port_names {
        taps {vgp vgp vgn vgn vref vref vss vss d0 d0 d0b d0b d1 d1 d1b d1b d2 d2 d2b d2b d3 d3
              d3b d3b inp inp inn inn}
        ota {vdd vdd vss vss inp gp inn gn outp x1p outn x1n vcm vcm ib ib mode mode cmo cmo cmi cmi}
        bank {ap vgp an vgn bp x1n bn x1p vdd vdd vss vss mode mode rst rst t2 t2 t1 t1 t0 t0}
    }
}

proc int1::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc int1::top {params} {
    variable channel_nets
    variable port_names
    set gap 20.0
    set pitch 5.0

    foreach block {taps ota bank} {
        set drawn($block) [int1::$block $params]
    }
    lassign [dict get $drawn(taps) bbox] - - taps_width taps_height
    lassign [dict get $drawn(ota) bbox] - - ota_width ota_height
    set channel_bottom [expr {$taps_height + $gap}]
    set channel_top [expr {$channel_bottom + [llength $channel_nets] * $pitch + $gap}]
    set origin(taps) {0 0}
    set origin(ota) [list 0 $channel_top]
    set origin(bank) [list [expr {$ota_width + $gap}] $channel_top]

    int1::begin int1
    foreach block {taps ota bank} {
        box 0 0 0 0
        getcell int1_$block child 0 0 parent [lindex $origin($block) 0]um [lindex $origin($block) 1]um
        identify x$block
    }

    # CHANNEL TRACKS
    set index 0
    foreach net $channel_nets {
        set track($net) [expr {$channel_bottom + $gap / 2 + $index * $pitch}]
        set reach($net) {}
        incr index
    }
    foreach block {taps ota bank} {
        foreach {pin net} [dict get $port_names $block] {
            set rect [lrange [dict get $drawn($block) pins $pin] 1 end]
            set rect [shift $rect {*}$origin($block)]
            lassign $rect x0 y0 x1 y1
            set placed($net) $rect
            if {$net ni $channel_nets || $block eq "taps" && $net eq "vss"} {
                continue
            }
            set y [expr {$block eq "taps" ? $y1 : $y0}]
            set x [expr {($x0 + $x1) / 2.0}]
            set width [expr {min($x1 - $x0, 4.0)}]
            foreach {other drop} [array get drops] {
                lassign $drop net2 a0 b0 a1 b1
                if {$net2 ne $net && $x0 < $a1 + 1 && $a0 < $x1 + 1 &&
                    min($y, $track($net)) < max($b0, $b1) && min($b0, $b1) < max($y, $track($net))} {
                    error "the drops of $net and $net2 cross in the channel"
                }
            }
            set drops($block.$pin) [list $net $x0 $y $x1 $track($net)]
            rect metal3 $x0 $y $x1 $track($net)
            via 3 4 $x $track($net) [expr {$width - 0.2}]
            lappend reach($net) $x0 $x1
        }
    }
    foreach net $channel_nets {
        set width [expr {$net in {vdd vss} ? 4.0 : 1.0}]
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [tcl::mathfunc::max {*}$reach($net)]
        wire metal4 $low $track($net) $high $track($net) $width
    }

    # VSS OF THE TAPS
    # Their vss pin is on their bottom edge, so it joins the others round the left of the block.
    lassign [lrange [dict get $drawn(taps) pins vss] 1 end] x0 y0 x1 y1
    set left [expr {-$gap}]
    rect metal3 $x0 [expr {-$gap / 2 - 2}] $x1 $y0
    wire metal4 $left [expr {-$gap / 2}] [expr {($x0 + $x1) / 2}] [expr {-$gap / 2}] 4.0
    via 3 4 [expr {($x0 + $x1) / 2}] [expr {-$gap / 2}] 3.8
    wire metal3 $left [expr {-$gap / 2}] $left $track(vss) 4.0
    via 3 4 $left [expr {-$gap / 2}] 3.8
    via 3 4 $left $track(vss) 3.8
    wire metal4 $left $track(vss) [tcl::mathfunc::min {*}$reach(vss)] $track(vss) 4.0

    # PORTS
    foreach {net rect} [array get placed] {
        pin $net metal3 {*}$rect
    }
    return [list taps $drawn(taps) ota $drawn(ota) bank $drawn(bank)]
}

# RUN
if {[info exists env(INT1_PARAMS)]} {
    set params [int1::read_params $env(INT1_PARAMS)]
    foreach part {taps ota bank} {
        source [file join [file dirname [info script]] int1_$part.tcl]
    }
    int1::top $params
    select top cell
    writeall force
    gds write [file join $env(INT1_OUT) int1.gds]
    quit -noprompt
}
