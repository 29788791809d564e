namespace eval int1::ota_parts {
    variable trunks {}
    variable spans {}
}

# UNITS
# A unit is {cell halfwidth terminals extra}. A terminal is {up|down x y net}, where its Metal1
# stub starts, relative to the cell's origin. The first net of a MOS unit is its gate.
proc int1::ota_parts::mos {type w l nf nets} {
    set cell [int1::device sg13_lv_$type w $w l $l nf $nf topc 1 botc 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0]
    set pitch [expr {$l + 0.38}]
    set terminals [list [list up 0 [expr {$w / 2.0 + 0.045}] [lindex $nets 0]]]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        lappend terminals [list down $x [expr {-$w / 2.0 - 0.025}] [lindex $nets [expr {$k + 1}]]]
    }
    # Gate bar
    set extra {}
    if {$nf > 1} {
        set edge [expr {$nf / 2.0 * $pitch - 0.21}]
        set extra [list metal1 [expr {-$edge}] [expr {$w / 2.0 + 0.045}] $edge [expr {$w / 2.0 + 0.205}]]
    }
    return [list $cell [expr {$nf * $pitch / 2.0 + 0.15}] $terminals $extra]
}

proc int1::ota_parts::resistor {l top bottom} {
    set cell [int1::device rppd w 0.5 l $l bar 0 guard 0 vias 0]
    set y [expr {$l / 2.0 + 0.2}]
    return [list $cell 0.6 [list [list up 0 $y $top] [list down 0 [expr {-$y}] $bottom]] {}]
}

# TRACKS
# Nets share a Metal2 track where their spans leave 0.9 um between them. A span reaches the net's
# Metal3 trunk, if it has one.
proc int1::ota_parts::pack {stubs} {
    variable trunks
    set ranges {}
    foreach {net x} $stubs {
        set low $x
        set high $x
        if {[dict exists $ranges $net]} {
            lassign [dict get $ranges $net] low high
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
        dict set ranges $net [list $low $high]
    }
    dict for {net range} $ranges {
        if {[dict exists $trunks $net]} {
            set x [dict get $trunks $net]
            dict set ranges $net [list [expr {min([lindex $range 0], $x)}] [expr {max([lindex $range 1], $x)}]]
        }
    }
    set ends {}
    set tracks {}
    foreach net [lsort [dict keys $ranges]] {
        lassign [dict get $ranges $net] low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - 0.9} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set tracks $net [list $track $low $high]
    }
    return [list [llength $ends] $tracks]
}

proc int1::ota_parts::reach {net y} {
    variable trunks
    if {[dict exists $trunks $net]} {
        int1::via 2 3 [dict get $trunks $net] $y
        set_span $net $y
    }
}

proc int1::ota_parts::bus {tracks y step} {
    dict for {net track} $tracks {
        lassign $track index low high
        set yt [expr {$y + $step * $index}]
        int1::wire metal2 $low $yt $high $yt 0.5
        reach $net $yt
    }
}

# ROWS
# A row starts at y with a tap strip, then the lower tracks (sources and drains), the units and
# the upper tracks (gates). Items are units or {at x}.
proc int1::ota_parts::row {name y items tap x0 x1} {
    set x 0
    set placed {}
    set low 0
    set high 0
    foreach item $items {
        if {[lindex $item 0] eq "at"} {
            set x [lindex $item 1]
            continue
        }
        lassign $item cell half terminals
        set x [expr {$x + $half}]
        lappend placed $x $item
        foreach terminal $terminals {
            lassign $terminal side - ty
            if {$side eq "down"} {
                set low [expr {min($low, $ty)}]
            } else {
                set high [expr {max($high, $ty)}]
            }
        }
        set x [expr {$x + $half + 0.6}]
    }

    set below {}
    set above {}
    foreach {x item} $placed {
        foreach terminal [lindex $item 2] {
            lassign $terminal side tx - net
            if {$side eq "down"} {
                lappend below $net [expr {$x + $tx}]
            } else {
                lappend above $net [expr {$x + $tx}]
            }
        }
    }
    lassign [pack $below] countbelow tracksbelow
    lassign [pack $above] countabove tracksabove

    tap $tap $y $x0 $x1

    set first [expr {$y + 1.5}]
    set centre [expr {$first + $countbelow - 1 + 0.9 - $low}]
    set top [expr {$centre + $high + 0.9}]
    bus $tracksbelow [expr {$first + $countbelow - 1}] -1
    bus $tracksabove $top 1

    set index 0
    foreach {x item} $placed {
        lassign $item cell - terminals extra
        int1::place $cell ${name}_[incr index] $x $centre
        if {$extra ne ""} {
            lassign $extra layer ex0 ey0 ex1 ey1
            int1::rect $layer [expr {$x + $ex0}] [expr {$centre + $ey0}] [expr {$x + $ex1}] [expr {$centre + $ey1}]
        }
        foreach terminal $terminals {
            lassign $terminal side tx ty net
            if {$side eq "down"} {
                set track [lindex [dict get $tracksbelow $net] 0]
                set yt [expr {$first + $countbelow - 1 - $track}]
            } else {
                set track [lindex [dict get $tracksabove $net] 0]
                set yt [expr {$top + $track}]
            }
            set xs [expr {$x + $tx}]
            int1::rect metal1 [expr {$xs - 0.13}] [expr {$centre + $ty}] [expr {$xs + 0.13}] $yt
            int1::via 1 2 $xs $yt 0.3
        }
    }
    return [expr {$top + $countabove - 1 + 0.8}]
}

proc int1::ota_parts::tap {type y x0 x1} {
    variable trunks
    set net [expr {$type eq "ntap" ? "vdd" : "vss"}]
    int1::rect $type [expr {$x0 + 0.5}] [expr {$y + 0.2}] [expr {$x1 - 0.5}] [expr {$y + 0.8}]
    int1::rect ${type}c [expr {$x0 + 0.6}] [expr {$y + 0.35}] [expr {$x1 - 0.6}] [expr {$y + 0.65}]
    int1::via 1 3 [dict get $trunks $net] [expr {$y + 0.5}]
    set_span $net [expr {$y + 0.5}]
}

proc int1::ota_parts::set_span {net y} {
    variable spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# CAPACITORS
# The plates come down on Metal3 stubs to tracks below the array, the top plate by a TopMetal1 tab
# beside the Metal5 plate. Items are {column level cell half offset top bottom}, with half the
# Metal5 plate's half side. The upper level's stubs are offset less than the lower level's, so
# they pass beside its stacks.
proc int1::ota_parts::capacitors {y x0 pitch items} {
    set stubs {}
    foreach item $items {
        lassign $item column level - - offset top bottom
        set x [expr {$x0 + $column * $pitch}]
        lappend stubs $bottom [expr {$x - $offset}] $top [expr {$x + $offset}]
    }
    lassign [pack $stubs] count tracks
    bus $tracks [expr {$y + 1.5}] 1
    set base [expr {$y + 1.5 + $count + 20.0}]

    set index 0
    foreach item $items {
        lassign $item column level cell half offset top bottom
        set x [expr {$x0 + $column * $pitch}]
        set yc [expr {$base + $level * 34.0}]
        int1::place $cell cap_[incr index] $x $yc

        set xb [expr {$x - $offset}]
        set yb [expr {$yc - $half + 2.0}]
        int1::via 3 5 $xb $yb
        set track [lindex [dict get $tracks $bottom] 0]
        int1::wire metal3 $xb $yb $xb [expr {$y + 1.5 + $track}] 0.5
        int1::via 2 3 $xb [expr {$y + 1.5 + $track}]

        set xt [expr {$x + $offset}]
        set yt [expr {$yc - $half - 2.4}]
        int1::rect metal6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] [expr {$xt + 1.0}] [expr {$yc - $half + 1.1}]
        int1::via 3 5 $xt $yt
        int1::via 5 6 $xt $yt 1.0
        set track [lindex [dict get $tracks $top] 0]
        int1::wire metal3 $xt $yt $xt [expr {$y + 1.5 + $track}] 0.5
        int1::via 2 3 $xt [expr {$y + 1.5 + $track}]
    }
    return [expr {round(($base + 34.0 + 15.0) * 100) / 100.0}]
}

# OTA
proc int1::ota {params} {
    namespace upvar ::int1::ota_parts trunks trunks spans spans
    set spans {}
    int1::begin int1_ota

    # Trunks, the ports in pin order
    set order {vdd nb vss nbs tail inp inn o1n o1p outp zp zn outn vcm etail ed cms ib modeb mode cmo cmi}
    set ports {vdd vss inp inn outp outn vcm ib mode cmo cmi}
    set trunks {}
    set x 6.0
    foreach net $order {
        dict set trunks $net $x
        set x [expr {$x + 9.5}]
    }
    set width 216.0 ;# twelve bias units

    # Unit cells
    set mos int1::ota_parts::mos
    set bias [list $mos nmos 16 8 2]
    foreach {name nets} {
        mns1 {nbs vss outp vss} mns2 {nbs vss outn vss} mnl1 {nb vss outp vss} mnl2 {nb vss outn vss}
        mnb {nb vss nb vss} mnt {nb vss tail vss} mne {nb vss etail vss}
    } {
        set unit($name) [{*}$bias $nets]
    }
    set unit(m1) [$mos nmos 18 5 2 {inp tail o1n tail}]
    set unit(m2) [$mos nmos 18 5 2 {inn tail o1p tail}]
    set unit(dummy) [$mos nmos 18 5 1 {vss vss vss}]
    set unit(me1) [$mos nmos 5 1 1 {vcm ed etail}]
    set unit(me2) [$mos nmos 5 1 1 {cms cmo etail}]
    set unit(min) [$mos nmos 0.5 0.13 1 {mode modeb vss}]
    set unit(msw) [$mos nmos 2 0.13 1 {modeb nb nbs}]
    set unit(moff) [$mos nmos 1 0.13 1 {mode nbs vss}]
    set unit(mpb) [$mos pmos 4 1 1 {ib ib vdd}]
    set unit(mpn) [$mos pmos 4 1 1 {ib nb vdd}]
    set unit(mpf1) [$mos pmos 4 1 1 {ib o1n vdd}]
    set unit(mpf2) [$mos pmos 4 1 1 {ib o1p vdd}]
    set unit(mpc1) [$mos pmos 2 1 1 {cmi o1n vdd}]
    set unit(mpc2) [$mos pmos 2 1 1 {cmi o1p vdd}]
    set unit(med1) [$mos pmos 2 1 1 {ed ed vdd}]
    set unit(med2) [$mos pmos 2 1 1 {cmo cmo vdd}]
    set unit(mip) [$mos pmos 1 0.13 1 {mode modeb vdd}]
    set unit(m5) [$mos pmos 15 0.5 2 {o1n vdd outp vdd}]
    set unit(m6) [$mos pmos 15 0.5 2 {o1p vdd outn vdd}]
    set unit(rz1) [int1::ota_parts::resistor 4 zp o1n]
    set unit(rz2) [int1::ota_parts::resistor 4 zn o1p]

    set rows {}

    # Bias mirrors, output loads in common centroid
    lappend rows mns_a [list {at 4} mne {*}[lrepeat 5 mns1 mns2]] ptap
    lappend rows mns_b [list {at 21.66} {*}[lrepeat 5 mns2 mns1]] ptap
    lappend rows mnl [list {at 4} {*}[lrepeat 3 mnl1 mnl2 mnl2 mnl1]] ptap
    lappend rows mnt [list {at 4} mnb mnb {*}[lrepeat 8 mnt] mnb mnb] ptap

    # Input pair ABBA over BAAB with dummies at the ends, tail mirror below its centre
    set pair 80.7 ;# centred over MNT
    lappend rows pair_a [list {at 16} me1 me2 me2 me1 [list at $pair] dummy m1 m2 m2 m1 dummy] ptap
    lappend rows pair_b [list {at 16} min msw moff [list at $pair] dummy m2 m1 m1 m2 dummy] ptap

    # Miller resistors at the ends, RC1 and RC2 interleaved in forty 25 um segments each
    set chain {}
    for {set k 0} {$k < 40} {incr k} {
        foreach side {1 2} out {outp outn} {
            set from [expr {$k == 0 ? $out : "rc${side}_$k"}]
            set to [expr {$k == 39 ? "cms" : "rc${side}_[expr {$k + 1}]"}]
            if {$k % 2 == 0} {
                lappend chain [int1::ota_parts::resistor 25 $to $from]
            } else {
                lappend chain [int1::ota_parts::resistor 25 $from $to]
            }
        }
    }
    lappend rows res [list {at 20} rz1 {at 28} {*}$chain {at 194} rz2] ptap

    # PMOS loads and mirrors in one well
    lappend rows pmos [list {at 12} mip {at 20} mpn mpb mpb mpn mpn mpb mpb mpn \
        {at 44} mpf1 mpf2 mpf2 mpf1 {at 60} {*}[lrepeat 2 m5 m6 m6 m5] \
        {at 90} med1 {*}[lrepeat 2 mpc1 mpc2 mpc2 mpc1] med2] ntap

    # Rows from the bottom up, names standing for their units
    set y 3.0
    foreach {name names tap} $rows {
        set items {}
        foreach item $names {
            if {[info exists unit($item)]} {
                lappend items $unit($item)
            } else {
                lappend items $item
            }
        }
        set start $y
        set y [int1::ota_parts::row $name $y $items $tap 0 $width]
        if {$tap eq "ntap"} {
            int1::ota_parts::tap ntap $y 0 $width
            int1::rect nwell 0 [expr {$start - 0.5}] $width [expr {$y + 1.5}]
            set y [expr {$y + 3.0}]
        }
    }
    set y [int1::ota_parts::row top $y {} ptap 0 $width]

    # Miller capacitors ABBA over BAAB, CM1 under CM2 beside them
    set cc [int1::device cap_cmim w 27 l 27]
    set cm [int1::device cap_cmim w 10 l 10]
    set caps {}
    foreach column {0 1 2 3} lower {1 2 2 1} upper {2 1 1 2} {
        lappend caps [list $column 0 $cc 14.1 10.0 {*}[expr {$lower == 1 ? {outp zp} : {outn zn}}]]
        lappend caps [list $column 1 $cc 14.1 5.0 {*}[expr {$upper == 1 ? {outp zp} : {outn zn}}]]
    }
    lappend caps [list 4 0 $cm 5.6 3.0 outp cms] [list 4 1 $cm 5.6 1.5 outn cms]

    # The stubs at 42 um and a 31 um pitch stay clear of the trunks that reach the array
    set height [int1::ota_parts::capacitors $y 42 31.0 $caps]

    # Trunks and pins
    dict for {net x} $trunks {
        if {![dict exists $spans $net]} {
            continue
        }
        lassign [dict get $spans $net] low high
        set low [expr {$low - 0.2}]
        set half [expr {$net in {vdd vss} ? 2.0 : 0.5}]
        if {$net in $ports} {
            set low 0
            int1::pin $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 2.0
        }
        int1::rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$high + 0.2}]
    }

    set pins {}
    foreach net $ports {
        set x [dict get $trunks $net]
        set half [expr {$net in {vdd vss} ? 2.0 : 0.5}]
        dict set pins $net [list metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 2.0]
    }
    return [dict create bbox [list 0 0 $width $height] pins $pins]
}
