drc off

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
set middle {rstb dacnb dacpb p1db p1b p2b avdd vbp vbcp tail vcm cmc vbn vbcn avss p2 p1 p1d dacp dacn rst}
set pairs {{sump summ} {vinp vinn} {outp outn} {vrefp vrefn} {bottom_p bottom_n} {inn inp}
           {top_p top_n} {foldp foldn} {srcp srcn} {refbp refbn} {reftp reftn}}
set pitch 0.8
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

# sc1

start sc1
set caps {}

# common-centroid array of 1 pF units: Cs (S) 3 and Ci (I) 6 a side, a ring of dummies (d)
set unit 25.8
set across 30.0
set rise 34.0
set toplines [dict create sump -9.0 top_p -4.5 avss 0.0 top_n 4.5 summ 9.0]
set bottomlines [dict create outp {-8.0 1.5} bottom_p {-4.0 2.5} avss {0.0 3.5} bottom_n {4.0 4.5} outn {8.0 5.5}]
set plan {
    {d d d d d d d d}
    {d In Ip Sp Sn Ip In d}
    {d Ip Sn In Ip Sp In d}
    {d Sp In Ip In Ip Sn d}
    {d d d d d d d d}
}
set plates {d {avss avss} Sp {top_p bottom_p} Sn {top_n bottom_n} Ip {sump outp} In {summ outn}}
set half [expr {$column + 2.0 + $across / 2.0}]
set number 0
for {set r 0} {$r < 5} {incr r} {
    set y [expr {10.0 + $r * $rise}]
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$c < 4 ? -$half - (3 - $c) * $across : $half + ($c - 4) * $across}]
        set kind [lindex $plan $r $c]
        lassign [dict get $plates $kind] top bottom
        capacitor c[incr number] $unit $x $y $top $bottom $toplines $bottomlines
    }
}
set y [buses [expr {10.0 + 4 * $rise + $unit / 2.0 + 4.0}] {sump top_p avss top_n summ}]

# switch rows: nmos over the array, pmos above, p side left and n side right
set y [channel [expr {$y + 1.0}] {avss sump/summ rst vinp/vinn p2 vrefp p1 vcm p1d vrefn dacp dacn}]
set y [expr {$y + 2.0}]
row $y {
    {sg13_hv_nmos m11 5 0.45 1 outp rst sump avss}
    {sg13_hv_nmos m9 5 0.45 2 top_p p2 sump avss}
    {sg13_hv_nmos m7 5 0.45 1 top_p p1 vcm avss}
    {sg13_hv_nmos m5 5 0.45 2 bottom_p dacn vrefn avss}
    {sg13_hv_nmos m3 5 0.45 2 bottom_p dacp vrefp avss}
    {sg13_hv_nmos m1 5 0.45 1 bottom_p p1d vinp avss}
} {
    {sg13_hv_nmos m23 5 0.45 1 outn rst summ avss}
    {sg13_hv_nmos m21 5 0.45 2 top_n p2 summ avss}
    {sg13_hv_nmos m19 5 0.45 1 top_n p1 vcm avss}
    {sg13_hv_nmos m17 5 0.45 2 bottom_n dacn vrefp avss}
    {sg13_hv_nmos m15 5 0.45 2 bottom_n dacp vrefn avss}
    {sg13_hv_nmos m13 5 0.45 1 bottom_n p1d vinn avss}
}
set y [channel [expr {[top_of] + 1.0}] {outp/outn bottom_p/bottom_n top_p/top_n}]
set y [channel [expr {$y + 0.8}] {avdd sump/summ rstb vinp/vinn p2b vrefp p1b vcm p1db vrefn dacpb dacnb}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_pmos m12 6 0.45 3 outp rstb sump avdd}
    {sg13_hv_pmos m10 6 0.45 6 top_p p2b sump avdd}
    {sg13_hv_pmos m8 6 0.45 3 top_p p1b vcm avdd}
    {sg13_hv_pmos m6 6 0.45 6 bottom_p dacnb vrefn avdd}
    {sg13_hv_pmos m4 6 0.45 6 bottom_p dacpb vrefp avdd}
    {sg13_hv_pmos m2 6 0.45 3 bottom_p p1db vinp avdd}
} {
    {sg13_hv_pmos m24 6 0.45 3 outn rstb summ avdd}
    {sg13_hv_pmos m22 6 0.45 6 top_n p2b summ avdd}
    {sg13_hv_pmos m20 6 0.45 3 top_n p1b vcm avdd}
    {sg13_hv_pmos m18 6 0.45 6 bottom_n dacnb vrefp avdd}
    {sg13_hv_pmos m16 6 0.45 6 bottom_n dacpb vrefn avdd}
    {sg13_hv_pmos m14 6 0.45 3 bottom_n p1db vinn avdd}
}
set y [channel [expr {[top_of] + 1.0}] {outp/outn bottom_p/bottom_n top_p/top_n}]
wire
set sc1_top [expr {$y + 1.0}]
set shared {outp outn vcm p1 p1b p2 p2b avdd avss}
trunks $sc1_top $shared
set sc1_reach $reach

# ota1: each matched pair in two halves, A B left and B A right of the column, dummies at the
# row ends

start ota1
set caps {}
set y [channel 0.0 {avss vbn cmc}]
set y [expr {$y + 2.0}]
row $y {
    {sg13_hv_nmos m11a 5 2 6 foldn vbn avss avss}
    {sg13_hv_nmos m10a 5 2 6 foldp vbn avss avss}
    {sg13_hv_nmos m13a 6.5 2 4 foldn cmc avss avss}
    {sg13_hv_nmos m12a 6.5 2 4 foldp cmc avss avss}
    {sg13_hv_nmos dn1a 5 2 2 avss avss avss avss}
} {
    {sg13_hv_nmos m11b 5 2 6 foldn vbn avss avss}
    {sg13_hv_nmos m10b 5 2 6 foldp vbn avss avss}
    {sg13_hv_nmos m13b 6.5 2 4 foldn cmc avss avss}
    {sg13_hv_nmos m12b 6.5 2 4 foldp cmc avss avss}
    {sg13_hv_nmos dn1b 5 2 2 avss avss avss avss}
}
set y [channel [expr {[top_of] + 1.0}] {foldp avss foldn}]
set y [channel [expr {$y + 0.8}] {foldp outp vcm p1 vbcn avss vbn p2 cmc outn foldn}]
set y [expr {$y + 2.0}]
row $y {
    {sg13_hv_nmos m9a 5 1 12 outn vbcn foldn avss}
    {sg13_hv_nmos m8a 5 1 12 outp vbcn foldp avss}
    {sg13_hv_nmos dn2a 5 1 2 avss avss avss avss}
    {sg13_hv_nmos m14 1 0.45 1 refbp p1 vcm avss}
    {sg13_hv_nmos m16 1 0.45 1 reftp p1 vbn avss}
    {sg13_hv_nmos m18 1 0.45 1 refbp p2 outp avss}
    {sg13_hv_nmos m20 1 0.45 1 reftp p2 cmc avss}
} {
    {sg13_hv_nmos m9b 5 1 12 outn vbcn foldn avss}
    {sg13_hv_nmos m8b 5 1 12 outp vbcn foldp avss}
    {sg13_hv_nmos dn2b 5 1 2 avss avss avss avss}
    {sg13_hv_nmos m22 1 0.45 1 refbn p1 vcm avss}
    {sg13_hv_nmos m24 1 0.45 1 reftn p1 vbn avss}
    {sg13_hv_nmos m26 1 0.45 1 refbn p2 outn avss}
    {sg13_hv_nmos m28 1 0.45 1 reftn p2 cmc avss}
}
set y [channel [expr {[top_of] + 1.0}] {outp refbp reftp avss reftn refbn outn}]
set y [channel [expr {$y + 0.8}] {srcp outp vcm p1b vbcp avdd vbn p2b cmc outn srcn}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_pmos m7a 5 0.5 12 outn vbcp srcn avdd}
    {sg13_hv_pmos m6a 5 0.5 12 outp vbcp srcp avdd}
    {sg13_hv_pmos dp1a 5 0.5 2 avdd avdd avdd avdd}
    {sg13_hv_pmos m15 2 0.45 1 refbp p1b vcm avdd}
    {sg13_hv_pmos m17 2 0.45 1 reftp p1b vbn avdd}
    {sg13_hv_pmos m19 2 0.45 1 refbp p2b outp avdd}
    {sg13_hv_pmos m21 2 0.45 1 reftp p2b cmc avdd}
} {
    {sg13_hv_pmos m7b 5 0.5 12 outn vbcp srcn avdd}
    {sg13_hv_pmos m6b 5 0.5 12 outp vbcp srcp avdd}
    {sg13_hv_pmos dp1b 5 0.5 2 avdd avdd avdd avdd}
    {sg13_hv_pmos m23 2 0.45 1 refbn p1b vcm avdd}
    {sg13_hv_pmos m25 2 0.45 1 reftn p1b vbn avdd}
    {sg13_hv_pmos m27 2 0.45 1 refbn p2b outn avdd}
    {sg13_hv_pmos m29 2 0.45 1 reftn p2b cmc avdd}
}
set y [channel [expr {[top_of] + 1.0}] {outp refbp reftp avdd reftn refbn outn}]
set y [channel [expr {$y + 0.8}] {avdd vbp}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_pmos m1a 10 1 11 tail vbp avdd avdd}
    {sg13_hv_pmos m5a 5.5 1 10 srcn vbp avdd avdd}
    {sg13_hv_pmos m4a 5.5 1 10 srcp vbp avdd avdd}
    {sg13_hv_pmos dp2a 5.5 1 2 avdd avdd avdd avdd}
} {
    {sg13_hv_pmos m1b 10 1 11 tail vbp avdd avdd}
    {sg13_hv_pmos m5b 5.5 1 10 srcn vbp avdd avdd}
    {sg13_hv_pmos m4b 5.5 1 10 srcp vbp avdd avdd}
    {sg13_hv_pmos dp2b 5.5 1 2 avdd avdd avdd avdd}
}
set y [channel [expr {[top_of] + 1.0}] {srcp tail avdd srcn}]
set y [channel [expr {$y + 0.8}] {inn tail inp}]
set y [expr {$y + 2.5}]

# input pair in wells of its own, tied to the tail
row $y {
    {sg13_hv_pmos m3a 10 1 8 foldp inn tail tail}
    {sg13_hv_pmos m2a 10 1 8 foldn inp tail tail}
    {sg13_hv_pmos dp3a 10 1 2 tail tail tail tail}
} {
    {sg13_hv_pmos m3b 10 1 8 foldp inn tail tail}
    {sg13_hv_pmos m2b 10 1 8 foldn inp tail tail}
    {sg13_hv_pmos dp3b 10 1 2 tail tail tail tail}
}
set y [channel [expr {[top_of] + 1.0}] {foldn tail foldp}]

# common-mode feedback capacitors: Cc (0.4 pF) near the column, refresh (0.1 pF) outside
set toplines [dict create cmc 0.0 reftp 0.0 reftn 0.0]
set bottomlines [dict create outp {0.0 1.5} refbp {0.0 2.5} refbn {0.0 3.5} outn {0.0 4.5}]
set y [expr {$y + 6.0 + 9.0}]
set x [expr {$column + 2.0 + 8.8}]
capacitor c1 16.33 [expr {-$x}] $y cmc outp $toplines $bottomlines
capacitor c2 16.33 $x $y cmc outn $toplines $bottomlines
set x [expr {$x + 8.8 + 3.0 + 4.7}]
capacitor c3 8.165 [expr {-$x}] $y reftp refbp $toplines $bottomlines
capacitor c4 8.165 $x $y reftn refbn $toplines $bottomlines
set y [buses [expr {$y + 9.0 + 4.0}] {reftp cmc reftn}]
wire
set ota1_bottom -1.0
trunks $ota1_bottom $shared
set ota1_reach $reach

# ota1's own pins, so that the cell can be extracted alone
foreach net {inp inn outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss} {
    set x [dict get $trunk $net]
    lassign [dict get $reach $net] low high
    set y [expr {($low + $high) / 2.0}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    label $net c metal4
}

# integ1: ota1 over sc1, shared trunks joined, pins and probed nodes labelled on Metal4

load integ1 -silent
box values 0 0 0 0
getcell sc1 child 0 0 parent 0 0
set lift [grid [expr {$sc1_top - $ota1_bottom + 2.0}]]
box values 0 $lift 0 $lift
getcell ota1 child 0 0 parent 0 $lift
foreach net $shared {
    set x [dict get $trunk $net]
    rect metal4 [expr {$x - 0.15}] [expr {$sc1_top - 0.5}] [expr {$x + 0.15}] [expr {$lift + $ota1_bottom + 0.5}]
}

set ports {vinp vinn vrefp vrefn vcm outp outn sump summ inp inn vbp vbcp vbn vbcn
           p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss}
set inner {cmc foldp foldn}
set ota1_only {inp inn vbp vbcp vbn vbcn cmc foldp foldn}
set number 0
foreach net [concat $ports $inner] {
    set x [dict get $trunk $net]
    if {$net in $ota1_only} {
        lassign [dict get $ota1_reach $net] low high
        set y [expr {$lift + ($low + $high) / 2.0}]
    } else {
        lassign [dict get $sc1_reach $net] low high
        set y [expr {($low + $high) / 2.0}]
    }
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    if {$net in $inner} {
        label xota_$net c metal4
    } else {
        label $net c metal4
        port make [incr number]
    }
}

select top cell
expand
gds write integ1.gds
quit -noprompt
