
# grid helpers
proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc selection {} { return [select bbox] }


# trunk column at x = 0: shared nets in the middle, positive and negative nets mirrored outward
proc trunk_column {middle pairs {pitch 0.8}} {
    global trunk column
    set trunk [dict create]
    set count [llength $middle]
    set index 0
    foreach net $middle {
        dict set trunk $net [expr {($index - ($count - 1) / 2.0) * $pitch}]
        incr index
    }
    set edge [expr {($count - 1) / 2.0 * $pitch}]
    set index 1
    foreach pair $pairs {
        dict set trunk [lindex $pair 0] [expr {-$edge - $index * $pitch}]
        dict set trunk [lindex $pair 1] [expr {$edge + $index * $pitch}]
        incr index
    }
    set column [expr {$edge + $index * $pitch + 2.0}]
}

# routing state of the cell being drawn
proc start {name} {
    global pins tracks reach spans
    load $name -silent
    set pins {}
    set tracks [dict create]
    set reach [dict create]
    set spans [dict create]
}

proc extend {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# one transistor from the kit's generator, with its guard ring, on the left or right of x
proc mos {type name w l nf side x y up gate down bulk} {
    global pins
    box values 0 $y 0 $y
    # With no top gate contact the generator puts the ring where PSD is cut back, so the ring is
    # moved 0.7 um off the gates. Source and drain vias cover 80% to clear the Metal2 gate strap.
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 topc 0 botc 1 doports 0 \
        viasrc 80 viadrn 80 set_y_to_guard 0.7
    select cell $name
    box values {*}[selection]
    lassign [selection] x0 y0 x1 y1
    if {$side eq "left"} {
        move to [grid [expr {$x - ($x1 - $x0)}]] $y0
    } else {
        move to [grid $x] $y0
    }
    select cell $name
    set outline [selection]
    lassign $outline x0 y0 x1 y1
    set margin [expr {$type eq "sg13_hv_nmos" ? 0.46 : 0.77}]
    set left [expr {$x0 + $margin}]
    set right [expr {$x1 - $margin}]
    set top [expr {$y1 - $margin}]
    box values {*}$outline
    select clear
    select area [expr {$type eq "sg13_hv_nmos" ? "hvnmos" : "hvpmos"}]
    lassign [selection] gx0 gy0 gx1 gy1
    select clear
    box values {*}$outline
    select area polycont
    lassign [selection] px0 py0 px1 py1
    select clear
    set xc [expr {($gx0 + $gx1) / 2.0}]
    set yc [expr {($gy0 + $gy1) / 2.0}]
    set yg [expr {($py0 + $py1) / 2.0}]
    set step [expr {$l + 0.38}]

    # drain stripes up to a strap over the ring, source stripes to a strap across the middle
    set yd [expr {$top + 0.9}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xc + ($k - $nf / 2.0) * $step}]
        if {$k % 2 == 0} { lappend drains $xk } else { lappend sources $xk }
    }
    foreach xk $drains {
        rect metal2 [expr {$xk - 0.1}] $yc [expr {$xk + 0.1}] [expr {$yd + 0.15}]
    }
    rect metal3 [expr {[lindex $drains 0] - 0.3}] [expr {$yd - 0.15}] [expr {[lindex $drains end] + 0.3}] [expr {$yd + 0.15}]
    foreach xk $drains { square via2 $xk $yd 0.15 }
    set xs $right
    rect metal3 [expr {[lindex $sources 0] - 0.15}] [expr {$yc - 0.15}] [expr {$xs + 0.15}] [expr {$yc + 0.15}]
    foreach xk $sources { square via2 $xk $yc 0.15 }
    rect via3 [expr {$xs - 0.1}] [expr {$yc - 0.145}] [expr {$xs + 0.1}] [expr {$yc + 0.145}]

    # gate strap and ring up to Metal4
    set xg [expr {$xc + (int($nf / 2) + 0.5 - $nf / 2.0) * $step}]
    square metal3 $xg $yg 0.2
    rect via2 [expr {$xg - 0.1}] [expr {$yg - 0.145}] [expr {$xg + 0.1}] [expr {$yg + 0.145}]
    rect via3 [expr {$xg - 0.1}] [expr {$yg - 0.145}] [expr {$xg + 0.1}] [expr {$yg + 0.145}]
    set xb [expr {$left - 0.05}]
    foreach layer {metal1 metal2 metal3} { square $layer $xb $yg 0.2 }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$xb - 0.1}] [expr {$yg - 0.145}] [expr {$xb + 0.1}] [expr {$yg + 0.145}]
    }

    set xd [lindex $drains [expr {[llength $drains] / 2}]]
    rect via3 [expr {$xd - 0.1}] [expr {$yd - 0.145}] [expr {$xd + 0.1}] [expr {$yd + 0.145}]
    lappend pins [list $up $xd $yd up] [list $down $xs $yc down] [list $gate $xg $yg down] [list $bulk $xb $yg down]
    return [expr {$side eq "left" ? $x0 - 2.0 : $x1 + 2.0}]
}

# a row of devices, listed from the trunk column outward on each side
proc row {y leftside rightside} {
    global column
    set x [expr {-$column}]
    foreach device $leftside {
        set x [mos {*}[lrange $device 0 4] left $x $y {*}[lrange $device 5 end]]
    }
    set x $column
    foreach device $rightside {
        set x [mos {*}[lrange $device 0 4] right $x $y {*}[lrange $device 5 end]]
    }
}

# tracks of a channel, from y upward; returns the next free y. A pair p/n of one-sided nets
# shares one y, mirrored about the trunk column.
proc channel {y nets} {
    global tracks
    foreach item $nets {
        foreach net [split $item /] { dict lappend tracks $net $y }
        set y [expr {$y + 0.8}]
    }
    return $y
}

proc top_of {} {
    global pins
    set high -1e9
    foreach pin $pins { set high [expr {max($high, [lindex $pin 2])}] }
    return $high
}

# risers to the nearest track of their net, tracks out to the trunks
proc wire {} {
    global pins tracks trunk spans
    foreach pin $pins {
        lassign $pin net x y direction
        set best ""
        foreach yt [dict get $tracks $net] {
            if {$direction eq "up" && $yt > $y && ($best eq "" || $yt < $best)} { set best $yt }
            if {$direction eq "down" && $yt < $y && ($best eq "" || $yt > $best)} { set best $yt }
        }
        if {$best eq "" || abs($best - $y) > 20.0} { error "no track of $net $direction near $x $y" }
        if {$direction eq "up"} {
            rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$best + 0.15}]
        } else {
            rect metal4 [expr {$x - 0.1}] [expr {$best - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        }
        rect via3 [expr {$x - 0.1}] [expr {$best - 0.15}] [expr {$x + 0.1}] [expr {$best + 0.15}]
        dict lappend spans "$net $best" $x
    }
    dict for {net ys} $tracks {
        set xt [dict get $trunk $net]
        foreach yt $ys {
            set xs [list $xt]
            if {[dict exists $spans "$net $yt"]} { lappend xs {*}[dict get $spans "$net $yt"] }
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + 0.15}]
            square via3 $xt $yt 0.15
            extend $net $yt
        }
    }
}

proc trunks {{to {}} {ends {}}} {
    global reach trunk
    dict for {net span} $reach {
        lassign $span low high
        if {$net in $ends} {
            if {$to > $high} { set high $to } else { set low $to }
        }
        set x [dict get $trunk $net]
        rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    }
}

# capacitor units: top plate to a TopMetal2 line and a TopMetal1 bus above the array, bottom
# plate by a Metal5 tab to a Metal3 line in the gap below its row
proc capacitor {name size x y top bottom toplines bottomlines} {
    global caps
    set plate [expr {$size + 1.2}]
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
    select cell $name
    box values {*}[selection]
    move to [grid [expr {$x - $plate / 2.0}]] [grid [expr {$y - $plate / 2.0}]]
    select clear
    set offset [dict get $toplines $top]
    lappend caps [list $top [expr {$x + $offset}] $y]
    square via6 [expr {$x + $offset}] $y 1.0
    lassign [dict get $bottomlines $bottom] offset yline
    set xt [expr {$x + $offset}]
    set ytab [expr {$y - $plate / 2.0 - $yline}]
    rect metal5 [expr {$xt - 0.5}] [expr {$ytab - 0.5}] [expr {$xt + 0.5}] [expr {$y - $plate / 2.0 + 0.5}]
    square metal4 $xt $ytab 0.25
    square via4 $xt $ytab 0.2
    square via3 $xt $ytab 0.2
    global tracks spans
    if {!([dict exists $tracks $bottom] && [grid $ytab] in [dict get $tracks $bottom])} {
        dict lappend tracks $bottom [grid $ytab]
    }
    dict lappend spans "$bottom [grid $ytab]" $xt
}

# TopMetal1 buses above the capacitors, each ending on its trunk through TopVia1 and Via4
proc buses {y nets} {
    global caps trunk
    foreach net $nets {
        set xt [dict get $trunk $net]
        set xs [list $xt]
        foreach cap $caps {
            lassign $cap name x yc
            if {$name ne $net} continue
            lappend xs $x
            rect metal7 [expr {$x - 1.0}] $yc [expr {$x + 1.0}] [expr {$y + 1.0}]
            square via6 $x $y 1.0
        }
        rect metal6 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$y - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$y + 1.0}]
        square metal5 $xt $y 0.45
        square via5 $xt $y 0.4
        square via4 $xt $y 0.15
        extend $net $y
        set y [expr {$y + 4.0}]
    }
    return $y
}
