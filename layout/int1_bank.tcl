# UNIT PATTERN
# Left half of the array, top row first, one letter per unit: F fixed part, 0 1 2 trim parts,
# S slow part, u v w its trim parts. A letter stands for one p unit and one n unit, and sides
# alternate as a checkerboard (p where column + row is even). The right half is the mirror image
# with p and n exchanged, so both sides share every centroid. Rows 0-7 are repeated upside down in
# rows 8-15, which puts each group's units in point-symmetric pairs about the array centre. The
# odd unit left over in F, 0, S and u sits in the middle of column 4.
namespace eval int1 {
    variable bank_pattern {
        SwvSS
        FSSw1
        2SFSS
        SwSvu
        wSwFS
        S2SSS
        SFvwS
        FSSFu
        FSSF0
        SFvwF
        S2SSS
        wSwFS
        SwSvu
        2SFSS
        FSSw1
        SwvSS
    }
    variable bank_nets {F {a ""} 0 {x 0} 1 {x 1} 2 {x 2} S {z ""} u {z 0} v {z 1} w {z 2}}
}

# a switch with its source, drain and gate brought to Metal3 pads beside it
proc int1::bank_mos {generator w nf x bottom left gate right} {
    variable bank_risers
    set cell [device $generator w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 botc 0]
    set y [expr {$bottom + $w / 2.0 + 0.095}]
    place $cell [string map {. _} "m_${left}_${gate}_${right}_$x"] $x $y
    set top [expr {$y + $w / 2.0}]
    set low [expr {$y - $w / 2.0}]

    # Gate
    if {$nf > 1} {
        rect metal1 [expr {$x - 0.895}] [expr {$top + 0.045}] [expr {$x + 0.895}] [expr {$top + 0.205}]
    }
    wire metal1 $x [expr {$top + 0.2}] $x [expr {$top + 0.95}] 0.26
    via 1 3 $x [expr {$top + 0.95}]
    lappend bank_risers [list $gate $x [expr {$top + 0.95}]]

    # Source and drain
    set fan [expr {$low - 0.8}]
    if {$nf == 1} {
        foreach side {-1 1} net [list $left $right] {
            set strip [expr {$x + 0.255 * $side}]
            set pad [expr {$x + 1.0 * $side}]
            wire metal1 $strip $low $strip $fan 0.26
            wire metal1 $strip $fan $pad $fan 0.3
            via 1 3 $pad $fan
            lappend bank_risers [list $net $pad $fan]
        }
        return
    }
    # With four fingers the two inner strips join on Metal1 below and the three others on Metal2 further down.
    foreach strip {-0.51 0.51} {
        wire metal1 [expr {$x + $strip}] $low [expr {$x + $strip}] $fan 0.26
    }
    wire metal1 [expr {$x - 0.51}] $fan [expr {$x + 2.0}] $fan 0.3
    via 1 3 [expr {$x + 2.0}] $fan
    lappend bank_risers [list $right [expr {$x + 2.0}] $fan]
    set deep [expr {$low - 1.5}]
    foreach strip {-1.02 0 1.02} {
        set sx [expr {$x + $strip}]
        rect via1 [expr {$sx - 0.13}] [expr {$low + 0.2}] [expr {$sx + 0.13}] [expr {$top - 0.4}]
        wire metal2 $sx [expr {$top - 0.4}] $sx $deep 0.26
    }
    wire metal2 [expr {$x - 2.0}] $deep [expr {$x + 1.02}] $deep 0.4
    via 2 3 [expr {$x - 2.0}] $deep
    lappend bank_risers [list $left [expr {$x - 2.0}] $deep]
}

# an n-well tie on vdd
proc int1::bank_well_tie {x y} {
    variable bank_risers
    rect ntap [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect ntapc [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via 1 3 $x $y
    lappend bank_risers [list vdd $x $y]
}

proc int1::bank {params} {
    variable bank_pattern
    variable bank_nets
    variable bank_risers {}
    set cu_w [dict get $params cu_w]
    set cu_l [dict get $params cu_l]
    begin int1_bank
    set unit [device cap_cmim w [format %.3f $cu_w] l [format %.3f $cu_l]]
    set half [expr {ceil(max($cu_w, $cu_l) * 50 + 60) / 100.0}] ;# Metal5 plate around the MIM, on a 10 nm grid
    set pitch [expr {2 * $half + 0.7}]
    set rows [llength $bank_pattern]
    set columns 10

    # Groups and nets of every unit
    set r [expr {$rows - 1}]
    foreach line $bank_pattern {
        set c 0
        foreach letter [split $line ""] {
            lassign [dict get $bank_nets $letter] prefix index
            set side [expr {($c + $r) % 2 ? "n" : "p"}]
            set other [expr {$side eq "p" ? "n" : "p"}]
            set top($c,$r) $prefix$side$index
            set bottom($c,$r) b$side
            set top([expr {$columns - 1 - $c}],$r) $prefix$other$index
            set bottom([expr {$columns - 1 - $c}],$r) b$other
            incr c
        }
        incr r -1
    }

    # Routing channels
    # A channel runs between columns 2k and 2k+1 and holds one TopMetal1 track for every net of
    # the units on either side. The tracks of the right half mirror the left half with p and n
    # exchanged. The p tracks keep to one side of a channel and the n tracks to the other, with
    # each output beside its own virtual ground, where coupling only adds to C1; the two outputs,
    # side by side, had coupled 0.78 pF.
    set left_tracks {
        {bp ap zp zp2 xp2 xn2 zn2 zn an bn}
        {bp ap zp zp2 zp1 zn1 zn2 zn an bn}
    }
    set channels [list {*}$left_tracks {bp ap zp xp0 zp0 xp1 xn1 zn0 xn0 zn an bn}]
    foreach tracks [lreverse $left_tracks] {
        lappend channels [lreverse [string map {p n n p} $tracks]]
    }
    set track_pitch 3.4
    set margin 5.2 ;# plate edge to the first track, past the top plate's via

    # Column centres, with the dummy ring in columns -1 and 10
    set frame 3.5
    set x [expr {2.0 + $frame + $half}]
    set column_x(-1) $x
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x + $pitch}]
        if {$c % 2} {
            set tracks [lindex $channels [expr {$c / 2}]]
            set x0 [expr {$column_x([expr {$c - 1}]) + $half}]
            set width [expr {2 * $margin + ([llength $tracks] - 1) * $track_pitch}]
            set x [expr {$x0 + $width + $half}]
            set k 0
            foreach net $tracks {
                set track_x([expr {$c / 2}],$net) [expr {$x0 + $margin + $k * $track_pitch}]
                incr k
            }
        }
        set column_x($c) $x
    }
    set column_x($columns) [expr {$x + $pitch}]
    set width [expr {$column_x($columns) + $half + $frame + 2.0}]

    # Buses, lowest first
    set bus_nets {vss vdd bp bn mode modeb rst rstb t0 t0b t1 t1b t2 t2b ap an
        xp0 xn0 xp1 xn1 xp2 xn2 zp zn zp0 zn0 zp1 zn1 zp2 zn2}
    set y 12.5
    foreach net $bus_nets {
        set w [expr {$net in {vss vdd} ? 2.0 : ($net in {ap an bp bn} ? 1.2 : 0.8)}]
        set y [expr {$y + $w / 2.0}]
        set bus($net) $y
        wire metal2 1.0 $y [expr {$width - 1.0}] $y $w
        set y [expr {$y + $w / 2.0 + 0.8}]
    }
    set drop_y [expr {$y + 1.5}]
    set ring_y [expr {$drop_y + 2.5}]
    for {set r -1} {$r <= $rows} {incr r} {
        set row_y($r) [expr {$ring_y + $frame + $half + ($r + 1) * $pitch}]
    }
    set height [expr {$row_y($rows) + $half + $frame + 2.0}]

    # Units
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            place $unit u_${c}_$r $column_x($c) $row_y($r)
        }
    }

    # Unit plates to the tracks
    # Each unit reaches its channel on Metal5 at its own height: the top plate through a short
    # TopMetal1 tab and a via down, the bottom plate straight from its plate.
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set k [expr {$c / 2}]
            set side [expr {$c % 2 ? -1 : 1}]
            set edge [expr {$column_x($c) + $half * $side}]
            set y_top [expr {$row_y($r) + 8.0 * $side}]
            set y_bottom [expr {$row_y($r) + 3.0 * $side}]
            set tab [expr {$edge + 1.65 * $side}]
            rect metal6 [expr {$edge - 1.4 * $side}] [expr {$y_top - 0.9}] [expr {$tab + 0.85 * $side}] [expr {$y_top + 0.9}]
            via 5 6 $tab $y_top 1.0
            foreach net [list $top($c,$r) $bottom($c,$r)] y [list $y_top $y_bottom] start [list $tab $edge] {
                set tx $track_x($k,$net)
                wire metal5 $start $y $tx $y 1.6
                via 5 6 $tx $y 1.0
                if {![info exists track_top($k,$net)] || $y > $track_top($k,$net)} {
                    set track_top($k,$net) $y
                }
            }
        }
    }

    # Tracks down to their buses
    foreach key [array names track_x] {
        lassign [split $key ,] k net
        set tx $track_x($key)
        wire metal6 $tx $drop_y $tx $track_top($key) 1.7
        via 5 6 $tx $drop_y 1.0
        via 3 5 $tx $drop_y
        wire metal3 $tx $drop_y $tx $bus($net) 0.6
        via 2 3 $tx $bus($net)
    }

    # Dummy ring
    # Every dummy's top plate reaches outwards and drops onto a Metal5 strip around the array, away
    # from the MIM edge, and a neck ties its bottom plate to the same strip. The strip stands apart
    # from the plates because one merged band would be wider than Metal5 may be without slits.
    set outer_x0 [expr {$column_x(-1) - $half - $frame}]
    set outer_x1 [expr {$column_x($columns) + $half + $frame}]
    set outer_y0 [expr {$row_y(-1) - $half - $frame}]
    set outer_y1 [expr {$row_y($rows) + $half + $frame}]
    set strip [expr {$frame - 0.6}]
    rect metal5 $outer_x0 $outer_y0 $outer_x1 [expr {$outer_y0 + $strip}]
    rect metal5 $outer_x0 [expr {$outer_y1 - $strip}] $outer_x1 $outer_y1
    rect metal5 $outer_x0 $outer_y0 [expr {$outer_x0 + $strip}] $outer_y1
    rect metal5 [expr {$outer_x1 - $strip}] $outer_y0 $outer_x1 $outer_y1
    set reach [expr {$half + 2.6}]
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set ux $column_x($c)
            set uy $row_y($r)
            if {$r == -1 || $r == $rows} {
                set s [expr {$r == -1 ? -1 : 1}]
                rect metal5 [expr {$ux - 2.0}] [expr {$uy + ($half - 0.5) * $s}] [expr {$ux + 2.0}] [expr {$uy + ($half + 1.0) * $s}]
                rect metal6 [expr {$ux - 13.0}] [expr {$uy + 13.0 * $s}] [expr {$ux + 13.0}] [expr {$uy + $reach * $s}]
                rect via5 [expr {$ux - 12.0}] [expr {$uy + ($half + 1.0) * $s}] [expr {$ux + 12.0}] [expr {$uy + ($half + 2.2) * $s}]
            } elseif {$c == -1 || $c == $columns} {
                set s [expr {$c == -1 ? -1 : 1}]
                rect metal5 [expr {$ux + ($half - 0.5) * $s}] [expr {$uy - 2.0}] [expr {$ux + ($half + 1.0) * $s}] [expr {$uy + 2.0}]
                rect metal6 [expr {$ux + 13.0 * $s}] [expr {$uy - 13.0}] [expr {$ux + $reach * $s}] [expr {$uy + 13.0}]
                rect via5 [expr {$ux + ($half + 1.0) * $s}] [expr {$uy - 12.0}] [expr {$ux + ($half + 2.2) * $s}] [expr {$uy + 12.0}]
            }
        }
    }

    # Switches and inverters
    # They sit between the channels, where no track comes down, in mirrored sets for p and n.
    set device_bottom 3.0
    set zones {}
    set previous 1.0
    for {set k 0} {$k < 5} {incr k} {
        set x0 [expr {$column_x([expr {2 * $k}]) + $half}]
        lappend zones [list [expr {$previous + 1.5}] [expr {$x0 - 1.5}]]
        set previous [expr {$column_x([expr {2 * $k + 1}]) - $half}]
    }
    lappend zones [list [expr {$previous + 1.5}] [expr {$width - 2.5}]]
    set centre [expr {$width / 2.0}]
    foreach side {p n} {
        set switches [list \
            1 1 a$side t0 x${side}0   0.5 1 x${side}0 t0b b$side \
            2 1 a$side t1 x${side}1   0.5 1 x${side}1 t1b b$side \
            4 1 a$side t2 x${side}2   0.5 1 x${side}2 t2b b$side \
            5 4 a$side modeb z$side   0.5 1 z$side mode b$side \
            1.5 1 z$side t0 z${side}0 0.5 1 z${side}0 t0b b$side \
            3 1 z$side t1 z${side}1   0.5 1 z${side}1 t1b b$side \
            6 1 z$side t2 z${side}2   0.5 1 z${side}2 t2b b$side]
        lassign [lindex $zones 2] x0 x1
        set x [expr {$x0 + 2.5}]
        foreach {w nf left gate right} $switches {
            set reach [expr {$nf == 1 ? 1.0 : 2.0}]
            set x [expr {$x + $reach}]
            if {$side eq "p"} {
                bank_mos sg13_lv_nmos $w $nf $x $device_bottom $left $gate $right
            } else {
                bank_mos sg13_lv_nmos $w $nf [expr {2 * $centre - $x}] $device_bottom $right $gate $left
            }
            set x [expr {$x + $reach + 1.6}]
        }
        set switch_end($side) $x
    }
    if {$switch_end(p) > $x1} {
        error "switches overrun their zone"
    }

    # Reset switches, NMOS and then their PMOS with the rst inverter in an n-well of their own
    lassign [lindex $zones 1] x0 x1
    bank_mos sg13_lv_nmos 5 4 [expr {$x0 + 4.5}] $device_bottom ap rst an
    bank_mos sg13_lv_nmos 5 4 [expr {$x0 + 10.5}] $device_bottom bp rst bn
    bank_mos sg13_lv_nmos 0.5 1 [expr {$x0 + 15.0}] $device_bottom vss rst rstb
    set taps [list [list $x0 [expr {$x0 + 17.0}]]]
    set well_x0 [expr {$x0 + 19.0}]
    bank_mos sg13_lv_pmos 1 1 [expr {$well_x0 + 4.0}] $device_bottom vdd rst rstb
    bank_mos sg13_lv_pmos 5 4 [expr {$well_x0 + 9.5}] $device_bottom ap rstb an
    bank_mos sg13_lv_pmos 5 4 [expr {$well_x0 + 15.5}] $device_bottom bp rstb bn
    rect nwell $well_x0 [expr {$device_bottom - 1.6}] [expr {$well_x0 + 19.0}] [expr {$device_bottom + 6.5}]
    bank_well_tie [expr {$well_x0 + 1.4}] $device_bottom
    if {$well_x0 + 19.0 > $x1} {
        error "reset switches overrun their zone"
    }
    lassign [lindex $zones 2] x0 x1
    lappend taps [list $x0 $switch_end(p)] [list [expr {2 * $centre - $switch_end(p)}] [expr {2 * $centre - $x0}]]

    # Inverters, NMOS then PMOS in one n-well with its tie
    lassign [lindex $zones 4] x0 x1
    set x [expr {$x0 + 3.5}]
    set inverters {mode modeb t0 t0b t1 t1b t2 t2b}
    foreach {input output} $inverters {
        bank_mos sg13_lv_nmos 0.5 1 $x $device_bottom vss $input $output
        set x [expr {$x + 3.6}]
    }
    lappend taps [list $x0 [expr {$x - 2.0}]]
    set well_x0 [expr {$x + 1.0}]
    set x [expr {$x + 5.0}]
    foreach {input output} $inverters {
        bank_mos sg13_lv_pmos 1 1 $x $device_bottom vdd $input $output
        set x [expr {$x + 3.6}]
    }
    rect nwell $well_x0 [expr {$device_bottom - 1.6}] [expr {$x - 1.8}] [expr {$device_bottom + 2.0}]
    bank_well_tie [expr {$well_x0 + 1.4}] $device_bottom

    # Substrate ties below the NMOS rows
    set tap_y [expr {$device_bottom - 2.0}]
    foreach span $taps {
        lassign $span x0 x1
        rect ptap $x0 [expr {$tap_y - 0.4}] $x1 [expr {$tap_y + 0.4}]
        rect ptapc [expr {$x0 + 0.2}] [expr {$tap_y - 0.25}] [expr {$x1 - 0.2}] [expr {$tap_y + 0.25}]
        rect metal1 [expr {$x0 + 0.15}] [expr {$tap_y - 0.3}] [expr {$x1 - 0.15}] [expr {$tap_y + 0.3}]
        via 1 3 [expr {$x0 + 0.6}] $tap_y
        lappend bank_risers [list vss [expr {$x0 + 0.6}] $tap_y]
    }

    # Risers up to the buses
    foreach riser $bank_risers {
        lassign $riser net rx ry
        wire metal3 $rx $ry $rx $bus($net) 0.4
        via 2 3 $rx $bus($net)
    }

    # Pins down from their buses, vss also up to the dummy ring
    set pins {}
    set x 4.0
    foreach net {ap an bp bn vdd vss mode rst t2 t1 t0} {
        set w [expr {$net in {vdd vss} ? 4.0 : 1.0}]
        set y1 [expr {$net eq "vss" ? $ring_y + 1.0 : $bus($net) + 0.5}]
        pin $net metal3 $x 0 [expr {$x + $w}] $y1
        via 2 3 [expr {$x + $w / 2.0}] $bus($net)
        dict set pins $net [list metal3 $x 0 [expr {$x + $w}] [format %.2f $y1]]
        if {$net eq "vss"} {
            via 3 5 [expr {$x + $w / 2.0}] [expr {$ring_y + 0.6}]
        }
        set x [expr {$x + $w + 3.0}]
    }

    box 0 0 0 0
    return [dict create bbox [list 0 0 [format %.2f $width] [format %.2f $height]] pins $pins]
}
