set draw_folder [file dirname [file normalize [info script]]]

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

# moves a generated transistor to the left or right of x and returns its outline, the inner edges
# of its guard ring, the centre of its gate area and the span of its poly contact
proc place_device {type name side x} {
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
    return [list $x0 $y0 $x1 $y1 $left $right $top $xc $yc $py0 $py1]
}

# one transistor from the kit's generator, with its guard ring, on the left or right of x
proc mos {type name w l nf side x y up gate down bulk} {
    global pins
    box values 0 $y 0 $y
    # With no top gate contact the generator puts the ring where PSD is cut back, so the ring is
    # moved 0.7 um off the gates. Source and drain vias cover 80% to clear the Metal2 gate strap.
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 topc 0 botc 1 doports 0 \
        viasrc 80 viadrn 80 set_y_to_guard 0.7
    lassign [place_device $type $name $side $x] x0 y0 x1 y1 left right top xc yc py0 py1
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

# unit capacitors on a grid about x = 0, plan rows from the top. Each active unit takes its top plate
# out on a TopMetal2 line and its bottom plate on a Metal4 line, both in the gap on its outer side, so
# no line crosses another unit. Dummies (d) are strapped to their neighbours in Metal5 and TopMetal1.
proc unit_array {size gap plan plates y0} {
    global lines
    set plate [expr {$size + 1.2}]
    set pitch [expr {$plate + $gap}]
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]
    set lines {}
    set number 0
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $plate / 2.0 + ($rows - 1 - $r) * $pitch}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {($c - ($columns - 1) / 2.0) * $pitch}]
            set kind [lindex $plan $r $c]
            box values 0 0 0 0
            magic::gencell sg13g2::cap_cmim u[incr number] w $size l $size doports 0
            select cell u$number
            box values {*}[selection]
            move to [grid [expr {$x - $plate / 2.0}]] [grid [expr {$y - $plate / 2.0}]]
            select clear
            if {$kind eq "d"} {
                if {$c + 1 < $columns && [lindex $plan $r [expr {$c + 1}]] eq "d"} {
                    strap $x $y [expr {$x + $pitch}] $y
                    if {$r == 0 && abs($x + $pitch / 2.0) < 0.01} { lappend lines [list avss metal5 0.0 $y] }
                }
                if {$r + 1 < $rows && [lindex $plan [expr {$r + 1}] $c] eq "d"} {
                    strap $x $y $x [expr {$y - $pitch}]
                }
                continue
            }
            lassign [dict get $plates $kind] top bottom
            set side [expr {$x < 0 ? -1 : 1}]
            set edge [expr {$x + $side * $plate / 2.0}]
            set xt [expr {$edge + $side * ($gap - 2.0)}]
            set xb [expr {$edge + $side * 1.5}]
            rect metal6 [expr {min($xt + $side, $edge - $side * 1.8)}] [expr {$y + 2.0}] \
                [expr {max($xt + $side, $edge - $side * 1.8)}] [expr {$y + 4.0}]
            square via6 $xt [expr {$y + 3.0}] 1.0
            lappend lines [list $top metal7 $xt [expr {$y + 2.0}]]
            rect metal5 [expr {min($xb + $side * 0.5, $edge)}] [expr {$y - 4.0}] \
                [expr {max($xb + $side * 0.5, $edge)}] [expr {$y - 3.0}]
            square metal4 $xb [expr {$y - 3.5}] 0.25
            square via4 $xb [expr {$y - 3.5}] 0.2
            lappend lines [list $bottom metal4 $xb [expr {$y - 3.5}]]
        }
    }
    return [expr {$y0 + $rows * $pitch - $gap}]
}

proc strap {x0 y0 x1 y1} {
    set half 1.0
    foreach layer {metal5 metal6} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
    square via5 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] 0.4
}

# bottom-plate lines of the array up to Metal3 tracks above it, for wire to take to the trunks
proc array_tracks {y items} {
    global lines tracks spans
    foreach item $items {
        foreach net [split $item /] {
            dict lappend tracks $net $y
            foreach line $lines {
                lassign $line name layer x low
                if {$name ne $net || $layer eq "metal7"} continue
                if {$layer eq "metal5"} {
                    rect metal5 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$y + 0.5}]
                    square via4 $x $y 0.2
                    square metal4 $x $y 0.25
                } else {
                    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$y + 0.15}]
                }
                rect via3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                dict lappend spans "$net $y" $x
            }
        }
        set y [expr {$y + 0.8}]
    }
    return $y
}

# top-plate lines of the array up to TopMetal1 buses, each ending on its trunk
proc array_buses {y items} {
    global lines trunk
    foreach item $items {
        foreach net [split $item /] {
            set xt [dict get $trunk $net]
            set xs [list $xt]
            foreach line $lines {
                lassign $line name layer x low
                if {$name ne $net || $layer ne "metal7"} continue
                lappend xs $x
                rect metal7 [expr {$x - 1.0}] $low [expr {$x + 1.0}] [expr {$y + 1.0}]
                square via6 $x $y 1.0
            }
            rect metal6 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$y - 1.0}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$y + 1.0}]
            square metal5 $xt $y 0.45
            square via5 $xt $y 0.4
            square via4 $xt $y 0.15
            extend $net $y
        }
        set y [expr {$y + 4.0}]
    }
    return $y
}

# substrate ring on avss around a block, joined to the avss trunk on its lower side
proc substrate_ring {x0 y0 x1 y1 xtap} {
    set width 1.0
    set inset 0.07
    foreach {layer grow} [list pwell 0.31 hvpsd 0.0 hvpsc [expr {-$inset}] metal1 [expr {-$inset}]] {
        set outer [expr {$width / 2.0 + $grow}]
        rect $layer [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] [expr {$y0 + $outer}]
        rect $layer [expr {$x0 - $outer}] [expr {$y1 - $outer}] [expr {$x1 + $outer}] [expr {$y1 + $outer}]
        rect $layer [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x0 + $outer}] [expr {$y1 + $outer}]
        rect $layer [expr {$x1 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] [expr {$y1 + $outer}]
    }
    foreach layer {metal2 metal3} { square $layer $xtap $y0 0.2 }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$xtap - 0.1}] [expr {$y0 - 0.145}] [expr {$xtap + 0.1}] [expr {$y0 + 0.145}]
    }
}

# outline of the cell being drawn
proc cell_outline {} {
    select top cell
    set bounds [select bbox]
    select clear
    return $bounds
}

# closed tap ring on the centre line x0 y0 x1 y1: ptap in the substrate, or ntap in an n-well strip
proc tap_ring {kind x0 y0 x1 y1} {
    set sides [list [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side a0 b0 a1 b1
        if {$kind eq "ntap"} {
            rect nwell [expr {$a0 - 1.0}] [expr {$b0 - 1.0}] [expr {$a1 + 1.0}] [expr {$b1 + 1.0}]
        }
    }
    set diffusion [expr {$kind eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "ntap" ? "nsc" : "psc"}]
    foreach side $sides {
        lassign $side a0 b0 a1 b1
        rect $diffusion [expr {$a0 - 0.3}] [expr {$b0 - 0.3}] [expr {$a1 + 0.3}] [expr {$b1 + 0.3}]
    }
    foreach side $sides {
        lassign $side a0 b0 a1 b1
        rect $contact [expr {$a0 - 0.15}] [expr {$b0 - 0.15}] [expr {$a1 + 0.15}] [expr {$b1 + 0.15}]
    }
}

# double ring around all that is drawn so far: substrate taps inside on avss, n-well taps outside on
# avdd, each joined to its own trunk at the bottom edge. Returns the outline that it encloses.
set ring_inner 2.5
set ring_outer 6.0
proc double_ring {} {
    global ring_inner ring_outer trunk
    lassign [cell_outline] x0 y0 x1 y1
    tap_ring ptap [expr {$x0 - $ring_inner}] [expr {$y0 - $ring_inner}] [expr {$x1 + $ring_inner}] [expr {$y1 + $ring_inner}]
    tap_ring ntap [expr {$x0 - $ring_outer}] [expr {$y0 - $ring_outer}] [expr {$x1 + $ring_outer}] [expr {$y1 + $ring_outer}]
    via_stack [dict get $trunk avss] [expr {$y0 - $ring_inner}]
    via_stack [dict get $trunk avdd] [expr {$y0 - $ring_outer}]
    return [list $x0 $y0 $x1 $y1]
}

# vias from Metal1 up to Metal4 at one point
proc via_stack {x y} {
    foreach layer {metal1 metal2 metal3} { square $layer $x $y 0.2 }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
}

# a port labelled on a piece of metal, numbered in the order of the schematic
proc edge_pin {net layer x0 y0 x1 y1 number} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make $number
}

# A single finger under 0.8 um wide, placed like mos. The generator's gate Metal2 would lie 0.19 um
# from the source and drain Metal2, so the gate via is drawn 0.25 um below the poly contact instead.
proc narrow_mos {type name w l side x y up gate down bulk} {
    global pins
    box values 0 $y 0 $y
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 1 conn_gates 1 topc 0 botc 1 doports 0 \
        viasrc 80 viadrn 80 viagate 0 set_y_to_guard 0.7
    lassign [place_device $type $name $side $x] x0 y0 x1 y1 left right top xc yc py0 py1
    set yg [expr {($py0 + $py1) / 2.0 - 0.25}]
    set step [expr {$l + 0.38}]
    set xd [expr {$xc - $step / 2.0}]
    set xsd [expr {$xc + $step / 2.0}]

    # drain up to a strap over the ring, source to a strap out to the right edge
    set yd [expr {$top + 0.9}]
    rect metal2 [expr {$xd - 0.15}] [expr {$yc - 0.2}] [expr {$xd + 0.15}] [expr {$yd + 0.15}]
    rect metal3 [expr {$xd - 0.3}] [expr {$yd - 0.15}] [expr {$xd + 0.3}] [expr {$yd + 0.15}]
    square via2 $xd $yd 0.15
    rect via3 [expr {$xd - 0.1}] [expr {$yd - 0.145}] [expr {$xd + 0.1}] [expr {$yd + 0.145}]
    set xs $right
    rect metal2 [expr {$xsd - 0.15}] [expr {$yc - 0.2}] [expr {$xsd + 0.15}] [expr {$yc + 0.3}]
    square via2 $xsd $yc 0.15
    rect metal3 [expr {$xsd - 0.15}] [expr {$yc - 0.15}] [expr {$xs + 0.15}] [expr {$yc + 0.15}]
    rect via3 [expr {$xs - 0.1}] [expr {$yc - 0.145}] [expr {$xs + 0.1}] [expr {$yc + 0.145}]

    # gate from the poly contact down to its own via stack, body ring up to Metal4
    rect metal1 [expr {$xc - 0.2}] $yg [expr {$xc + 0.2}] [expr {$yg + 0.25}]
    foreach layer {metal1 metal2 metal3} { square $layer $xc $yg 0.2 }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$xc - 0.1}] [expr {$yg - 0.145}] [expr {$xc + 0.1}] [expr {$yg + 0.145}]
    }
    set xb [expr {$left - 0.05}]
    foreach layer {metal1 metal2 metal3} { square $layer $xb $yg 0.2 }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$xb - 0.1}] [expr {$yg - 0.145}] [expr {$xb + 0.1}] [expr {$yg + 0.145}]
    }

    lappend pins [list $up $xd $yd up] [list $down $xs $yc down] [list $gate $xc $yg down] [list $bulk $xb $yg down]
    return [expr {$side eq "left" ? $x0 - 2.0 : $x1 + 2.0}]
}

# a row like row, with single fingers under 0.8 um drawn by narrow_mos
proc mixed_row {y leftside rightside} {
    global column
    foreach side {left right} devices [list $leftside $rightside] {
        set x [expr {$side eq "left" ? -$column : $column}]
        foreach device $devices {
            lassign $device type name w l nf
            set nets [lrange $device 5 end]
            if {$nf == 1 && $w < 0.8} {
                set x [narrow_mos $type $name $w $l $side $x $y {*}$nets]
            } else {
                set x [mos $type $name $w $l $nf $side $x $y {*}$nets]
            }
        }
    }
}

# tracks like channel; an item marked =net is kept for widen, which stretches it across the matched rows
proc matched_channel {y nets} {
    global wide tracks
    set plain [string map {= {}} $nets]
    set before [dict create]
    foreach net $plain {
        dict set before $net [expr {[dict exists $tracks $net] ? [llength [dict get $tracks $net]] : 0}]
    }
    set next [channel $y $plain]
    foreach item $nets net $plain {
        set index [dict get $before $net]
        dict incr before $net
        if {[string index $item 0] eq "="} {
            lappend wide [list $net [lindex [dict get $tracks $net] $index]]
        }
    }
    return $next
}

proc widen {x0 x1} {
    global wide spans
    foreach item $wide {
        lassign $item net y
        dict lappend spans "$net $y" $x0 $x1
    }
}


# nets of a row that leave upward (drains) or downward (gates, sources, bodies)
proc row_nets {devices direction} {
    set nets {}
    foreach device $devices {
        set ends [expr {$direction eq "up" ? [lrange $device 5 5] : [lrange $device 6 8]}]
        foreach net $ends {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Channel items of a set of nets in the order of the list given; the two nets of a pair share one
# item. Items of the nets listed as long alternate with the others, so that no two long tracks that
# switch lie side by side.
proc pair_items {nets order pairs {long {}}} {
    set items {}
    foreach net $nets {
        if {$net ni [concat {*}$items]} { lappend items $net }
    }
    foreach pair $pairs {
        lassign $pair left right
        if {$left in $items && $right in $items} {
            set items [lsearch -all -inline -not -exact $items $right]
            lset items [lsearch -exact $items $left] $left/$right
        }
    }
    set ranked {}
    foreach item $items {
        lappend ranked [list [lsearch -exact $order [lindex [split $item /] 0]] $item]
    }
    set first {}
    set second {}
    foreach entry [lsort -integer -index 0 $ranked] {
        set item [lindex $entry 1]
        if {[lindex [split $item /] 0] in $long} { lappend first $item } else { lappend second $item }
    }
    set ordered {}
    while {[llength $first] || [llength $second]} {
        if {[llength $second] > [llength $first]} {
            set second [lassign $second item]
            lappend ordered $item
        }
        if {[llength $first]} {
            set first [lassign $first item]
            lappend ordered $item
        }
        if {[llength $second]} {
            set second [lassign $second item]
            lappend ordered $item
        }
    }
    return $ordered
}

# A row of single devices in slots that start at the same distance from the column in every row,
# so the gaps between them line up into lanes for trunks of their own
proc slot_row {y starts leftside rightside} {
    global column slotted
    foreach side {left right} devices [list $leftside $rightside] {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set k 0
        foreach device $devices {
            lassign $device type name w l nf
            set nets [lrange $device 5 end]
            set x [expr {$sign * ($column + [lindex $starts $k])}]
            if {$nf == 1 && $w < 0.8} {
                narrow_mos $type $name $w $l $side $x $y {*}$nets
            } else {
                mos $type $name $w $l $nf $side $x $y {*}$nets
            }
            select cell $name
            lassign [select bbox] x0 y0 x1 y1
            select clear
            set reach [expr {max(abs($x0), abs($x1))}]
            if {$reach > $column + [lindex $starts [expr {$k + 1}]] - 1.6} { error "$name overfills slot $k" }
            if {![dict exists $slotted $k] || [dict get $slotted $k] < $reach} { dict set slotted $k $reach }
            incr k
        }
    }
}

# Local nets of the left side get trunks of their own in the lanes between slots, nearest the middle
# of their pins, three to a lane; their partners take the mirrored places.
proc lane_trunks {nets starts pairs} {
    global column slotted pins trunk
    set lanes {}
    dict for {k reach} $slotted {
        set inner [expr {$column + [lindex $starts [expr {$k + 1}]]}]
        set centre [expr {($reach + $inner) / 2.0}]
        lappend lanes [expr {$centre - 0.7}] $centre [expr {$centre + 0.7}]
    }
    foreach net $nets {
        set xs {}
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} { lappend xs [expr {abs([lindex $pin 1])}] }
        }
        set xs [lsort -real $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set best -1
        foreach lane $lanes {
            if {$best < 0 || abs($lane - $middle) < abs($best - $middle)} { set best $lane }
        }
        if {$best < 0} { error "no lane left for $net" }
        set lanes [lsearch -all -inline -not -exact $lanes $best]
        dict set trunk $net [expr {-$best}]
        foreach pair $pairs {
            if {[lindex $pair 0] eq $net} { dict set trunk [lindex $pair 1] $best }
        }
    }
}

# A long net may route part of its pins under a second name on a lane trunk of its own. The lane
# trunk joins the track of the net that reaches nearest to it, so no track grows much.
proc relay {alias net} {
    global tracks trunk spans pins
    set x [dict get $trunk $alias]
    set reach [dict create]
    foreach y [dict get $tracks $net] { dict set reach $y [list [dict get $trunk $net]] }
    foreach pin $pins {
        lassign $pin name xp yp direction
        if {$name ne $net} continue
        set best ""
        foreach y [dict get $tracks $net] {
            if {$direction eq "up" && $y > $yp && ($best eq "" || $y < $best)} { set best $y }
            if {$direction eq "down" && $y < $yp && ($best eq "" || $y > $best)} { set best $y }
        }
        dict lappend reach $best $xp
    }
    set chosen ""
    dict for {y xs} $reach {
        set grow [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - $x, $x - [tcl::mathfunc::max {*}$xs])}]
        if {$chosen eq "" || $grow < $least - 0.01 || ($grow < $least + 0.01 && $y < $chosen)} {
            set chosen $y
            set least $grow
        }
    }
    dict lappend spans "$net $chosen" $x
    extend $alias $chosen
    rect via3 [expr {$x - 0.1}] [expr {$chosen - 0.15}] [expr {$x + 0.1}] [expr {$chosen + 0.15}]
}

# The contacts of a finger under 0.45 um wide have less Metal1 than the minimum area (M1.d), so
# each pad is lengthened upward, away from the gate contact.
proc narrow_pads {devices} {
    foreach device $devices {
        lassign $device type name w l
        if {$w >= 0.45} continue
        select cell $name
        box values {*}[select bbox]
        select clear
        select area [expr {$type eq "sg13_hv_nmos" ? "hvnmos" : "hvpmos"}]
        lassign [select bbox] gx0 gy0 gx1 gy1
        select clear
        set xc [expr {($gx0 + $gx1) / 2.0}]
        set yc [expr {($gy0 + $gy1) / 2.0}]
        set half [expr {($l + 0.38) / 2.0}]
        foreach x [list [expr {$xc - $half}] [expr {$xc + $half}]] {
            rect metal1 [expr {$x - 0.15}] [expr {$yc - 0.1}] [expr {$x + 0.15}] [expr {$yc + 0.22}]
        }
    }
}

# An upright poly resistor with its lower left corner at x y, heads up to Metal3 for risers to a
# track above (top) and below (bottom). Magic writes no EXTBlock for it, so the box is kept for
# write_gds.
proc resistor {name w l x y top bottom} {
    global pins blocks
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 doports 0
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set xc [expr {($x0 + $x1) / 2.0}]
    set low [expr {$y0 + 0.19}]
    set high [expr {$y1 - 0.19}]
    via_stack $xc $low
    via_stack $xc $high
    lappend pins [list $top $xc $high up] [list $bottom $xc $low down]
    lappend blocks [list [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
    return [list $x0 $y0 $x1 $y1]
}

# A MIM capacitor with its lower left corner at x y. The top plate leaves by TopMetal1 on the given
# side and the bottom plate by a Metal5 tab on the other; both end on Metal4 pads for risers.
proc mim {name size x y side top bottom direction} {
    global pins
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set yc [expr {($y0 + $y1) / 2.0}]
    set xc [expr {($x0 + $x1) / 2.0}]
    set sign [expr {$side eq "left" ? -1 : 1}]
    set edge [expr {$side eq "left" ? $x0 : $x1}]
    set other [expr {$side eq "left" ? $x1 : $x0}]

    # top plate out through TopVia1
    set xv [expr {$edge + $sign * 1.7}]
    rect metal6 [expr {min($xc, $xv + $sign)}] [expr {$yc - 1.0}] [expr {max($xc, $xv + $sign)}] [expr {$yc + 1.0}]
    square via5 $xv $yc 0.4
    square metal5 $xv $yc 0.45
    square via4 $xv $yc 0.2
    square metal4 $xv $yc 0.25

    # bottom plate by a tab
    set xt [expr {$other - $sign * 1.5}]
    set inner [expr {$other + $sign * 1.0}]
    set outer [expr {$xt - $sign * 0.5}]
    rect metal5 [expr {min($inner, $outer)}] [expr {$yc - 0.5}] [expr {max($inner, $outer)}] [expr {$yc + 0.5}]
    square via4 $xt $yc 0.2
    square metal4 $xt $yc 0.25
    lappend pins [list $top $xv $yc $direction] [list $bottom $xt $yc $direction]
    return [list $x0 $y0 $x1 $y1]
}

# GDS of the top cell, with EXTBlock over every resistor added by KLayout. Magic leaves that layer
# out, so its own file is kept apart and only KLayout writes the cell's GDS.
proc write_gds {name} {
    global blocks draw_folder
    if {![info exists blocks]} { set blocks {} }
    file delete $name.gds
    select top cell
    expand
    gds write ${name}_magic.gds
    set boxes [join [lmap block $blocks { join $block " " }] ";"]
    exec klayout -b -r [file join $draw_folder .. scripts extblock.py] \
        -rd gds_in=${name}_magic.gds -rd gds_out=$name.gds -rd boxes=$boxes
}
