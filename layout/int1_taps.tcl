# a tie strip: diffusion, contacts and Metal1 (ptap or ntap)
proc int1::taps_tie {diffusion x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    rect $diffusion $x0 $y0 $x1 $y1
    rect ${diffusion}c [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}

# a Metal3 pin, returned as its shape for the pin list
proc int1::taps_pin {net x0 y0 x1 y1} {
    set shape [list metal3]
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend shape [expr {round($value * 1000) / 1000.0}]
    }
    pin $net {*}$shape
    return $shape
}

proc int1::taps {params} {
    set width [dict get $params unit_seg_w]
    # 10 nm steps keep both segment ends on the 5 nm grid
    set length [expr {round([dict get $params unit_seg_l] * 100) / 100.0}]
    set pitch [expr {$width + 0.48}]
    set column [expr {8 * $pitch}]
    set pad [expr {$width / 2 - 0.02}]

    # SLOTS
    # One row of 40 unit columns. Every tap takes mirror pairs of slots (i, 39 - i), P on one
    # side and N on the other, so each tap and Rin is centred as a whole. The P side of each pair
    # is chosen so that the P units of f0, f1 and f2 sit 1/6 slot from the centre, f3's 1/2 slot
    # (its pair is the middle one), and Rin's exactly on it. N mirrors P.
    set left {0p 2p rn rp 0n 1p rp rn 2n rp 1n rn 2n rp 1n rn 0n rn rn 3n}
    set slots $left
    foreach token [lreverse $left] {
        lappend slots [string map {p n n p} $token]
    }

    # ROWS
    set bus_y {d0 1.5 d0b 2.5 d1 3.5 d1b 4.5 d2 5.5 d2b 6.5 d3 7.5 d3b 8.5 \
        inp 22.5 inn 24.0 vgp 25.5 vgn 27.0}
    set rows {psub 10.5 nmos 12.5 drain 15.9 pmos 17.5 well 20.0 ring 29.5}
    set center_y [expr {31.0 + $length / 2 + 0.43}]
    set bottom_y [expr {$center_y - $length / 2 - 0.28}]
    set top_y [expr {$center_y + $length / 2 + 0.28}]
    set ring_top [expr {$center_y + $length / 2 + 2.43}]
    set height [expr {$ring_top + 2.0}]

    set dummy_x [expr {16.0 + $width / 2}]
    set first_x [expr {$dummy_x + 5.5 * $pitch}]
    set last_x [expr {$first_x + 39 * $column}]
    set ring_x [expr {$last_x + 5.5 * $pitch + $width / 2 + 1.0}]
    set right [expr {round(($ring_x + 9.0) * 1000) / 1000.0}]

    begin int1_taps
    set resistor [device rppd w $width l $length nx 8 guard 0 bar 0 vias 0]
    set dummy [device rppd w $width l $length nx 2 guard 0 bar 0 vias 0]
    # Metal2 on the drains only: gate pads would be under M2.d, sources stay on Metal1
    set pmos [device sg13_lv_pmos w 2 l 0.13 nf 4 topc 0 botc 1 viasrc 0 viagate 0]
    set nmos [device sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viagate 0]

    # BUSES
    dict for {net y} $bus_y {
        set bus_width [expr {[string match d* $net] ? 0.5 : 1.0}]
        wire metal2 2.0 $y [expr {$right - 1.0}] $y $bus_width
    }

    # SUBSTRATE RING AND TIE ROWS
    set ring_y [dict get $rows ring]
    set ring_bottom [expr {$ring_y - 0.5}]
    set ring_right [expr {$ring_x + 1.0}]
    taps_tie ptap 8.0 $ring_bottom $ring_right [expr {$ring_y + 0.5}]
    taps_tie ptap 14.0 [expr {$ring_top - 1.0}] $ring_right $ring_top
    taps_tie ptap 14.0 $ring_bottom 15.0 $ring_top
    taps_tie ptap $ring_x $ring_bottom $ring_right $ring_top
    set y [dict get $rows psub]
    taps_tie ptap 8.0 [expr {$y - 0.5}] $ring_right [expr {$y + 0.5}]
    set y [dict get $rows well]
    taps_tie ntap 1.0 [expr {$y - 0.5}] $ring_right [expr {$y + 0.5}]
    rect nwell 0.5 15.0 [expr {$ring_x + 1.5}] 21.0

    # DUMMIES
    # Two dummy segments at each end, tied to the ring at both ends
    foreach x [list $dummy_x [expr {$last_x + 4.5 * $pitch}]] side {left right} {
        place $dummy dummy_$side [expr {$x + $pitch / 2}] $center_y
        foreach segment_x [list $x [expr {$x + $pitch}]] {
            rect metal1 [expr {$segment_x - $pad}] $ring_y [expr {$segment_x + $pad}] $bottom_y
            rect metal1 [expr {$segment_x - $pad}] $top_y [expr {$segment_x + $pad}] [expr {$ring_top - 0.5}]
        }
    }

    # UNITS
    # Eight segments in series, joined alternately at the top and the bottom, so both ends of a
    # unit are at the bottom: the first segment to its driver or input bus, the last to vgp or vgn.
    set count 0
    foreach token $slots {
        set xc [expr {$first_x + $count * $column}]
        set tap [string index $token 0]
        set side [string index $token 1]
        place $resistor unit_$count $xc $center_y
        for {set segment 0} {$segment < 7} {incr segment} {
            set x [expr {$xc + ($segment - 3.5) * $pitch}]
            set y [expr {$segment % 2 == 0 ? $top_y : $bottom_y}]
            rect metal1 [expr {$x - $pad}] [expr {$y - 0.08}] [expr {$x + $pitch + $pad}] [expr {$y + 0.08}]
        }
        set start_x [expr {$xc - 3.5 * $pitch}]
        set end_x [expr {$xc + 3.5 * $pitch}]
        set out [expr {$side eq "p" ? "vgp" : "vgn"}]
        via 1 3 $start_x $bottom_y
        via 1 3 $end_x $bottom_y
        wire metal3 $end_x $bottom_y $end_x [dict get $bus_y $out]
        via 2 3 $end_x [dict get $bus_y $out]

        if {$tap eq "r"} {
            set in [expr {$side eq "p" ? "inp" : "inn"}]
            wire metal3 $start_x $bottom_y $start_x [dict get $bus_y $in]
            via 2 3 $start_x [dict get $bus_y $in]
        } else {
            set data d$tap[expr {$side eq "p" ? "" : "b"}]
            taps_driver $pmos $nmos $count $xc $start_x $rows [dict get $bus_y $data]
            wire metal3 $start_x $bottom_y $start_x [dict get $rows drain]
        }
        incr count
    }

    # PINS
    set pins {}
    foreach {net x0 top tie_rows} {vref 1.0 20.5 well vss 8.0 30.0 {psub ring}} {
        dict set pins $net [taps_pin $net $x0 0 [expr {$x0 + 4.0}] $top]
        foreach row $tie_rows {
            foreach x {1.0 2.0 3.0} {
                via 1 3 [expr {$x0 + $x}] [dict get $rows $row]
            }
        }
    }
    set pin_x [expr {$first_x + 16 * $column + 0.5}]
    foreach net {d0 d0b d1 d1b d2 d2b d3 d3b} {
        set y [dict get $bus_y $net]
        dict set pins $net [taps_pin $net $pin_x 0 [expr {$pin_x + 1.0}] [expr {$y + 0.25}]]
        via 2 3 [expr {$pin_x + 0.5}] $y
        set pin_x [expr {$pin_x + $column}]
    }
    foreach {net x0 y0 y1} [list inp [expr {$ring_x + 3.0}] 0 23.0 inn [expr {$ring_x + 7.0}] 0 24.5 \
            vgp 2.0 25.0 $height vgn [expr {$ring_x + 3.0}] 26.5 $height] {
        dict set pins $net [taps_pin $net $x0 $y0 [expr {$x0 + 1.0}] $y1]
        via 2 3 [expr {$x0 + 0.5}] [dict get $bus_y $net]
    }

    return [dict create bbox [list 0 0 $right $height] pins $pins]
}

# a unit's driver: PMOS over NMOS, drains to the unit's first segment, gates to a data bus
# Offsets are those of the generator's 2 um fingers at l = 0.13.
proc int1::taps_driver {pmos nmos index xc start_x rows data_y} {
    foreach row {psub nmos drain pmos well} {
        set ${row}_y [dict get $rows $row]
    }
    place $pmos driver_p$index $xc $pmos_y
    place $nmos driver_n$index $xc $nmos_y

    # Sources to the tie rows
    foreach x {-0.51 0.51} {
        rect metal1 [expr {$xc + $x - 0.13}] $pmos_y [expr {$xc + $x + 0.13}] $well_y
    }
    rect metal1 [expr {$xc + 0.125}] $psub_y [expr {$xc + 0.385}] $nmos_y

    # Drains
    rect metal2 [expr {$start_x - 0.2}] [expr {$drain_y - 0.2}] [expr {$xc + 1.12}] [expr {$drain_y + 0.2}]
    foreach x {-1.02 0 1.02} {
        rect metal2 [expr {$xc + $x - 0.1}] $drain_y [expr {$xc + $x + 0.1}] $pmos_y
    }
    rect metal2 [expr {$xc - 0.355}] $nmos_y [expr {$xc - 0.155}] $drain_y
    via 2 3 $start_x $drain_y

    # Gates, one bar over the PMOS gate pads, which sit 0.08 um apart (M1.b)
    set gate_x [expr {$xc - 2.0}]
    rect metal1 [expr {$gate_x - 0.2}] [expr {$pmos_y - 1.325}] [expr {$xc + 0.98}] [expr {$pmos_y - 1.115}]
    rect metal1 [expr {$gate_x - 0.2}] [expr {$nmos_y + 1.115}] [expr {$xc + 0.215}] [expr {$nmos_y + 1.325}]
    rect metal1 [expr {$gate_x - 0.2}] [expr {$nmos_y + 1.115}] [expr {$gate_x + 0.2}] [expr {$pmos_y - 1.115}]
    via 1 3 $gate_x [expr {$nmos_y + 1.22}]
    wire metal3 $gate_x $data_y $gate_x [expr {$nmos_y + 1.22}]
    via 2 3 $gate_x $data_y
}
