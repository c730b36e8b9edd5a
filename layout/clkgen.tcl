drc off
source [file join [file dirname [info script]] draw.tcl]

# Phase 1 and the clock input lie left of the column, phase 2 and the reset input mirrored on the
# right. Only the pins and the nets that cross sides have trunks in the column; every other net has a
# trunk of its own in a lane between two slots. A name ending in + is the same net as without it: its
# pins near the lane share a lane trunk, which joins the net once (relay), so fewer long tracks
# switch.
set middle {avss cs f1 f2 rstb avdd}
set pairs {{p1 p2} {p1b p2b} {p1d p2d} {p1db p2db} {ck rst} {clk rst_n}}
set local {
    {x1a x2a} {x1b x2b} {n1 n2} {n1_x n2_x} {d1r d2r} {d1a d2a} {d1b d2b} {d1c d2c} {d1d d2d}
    {e1r e2r} {e1 e2} {csb rr} {cb rnb} {c_sp r_sp} {c_sn r_sn}
    {p1+ p2+} {p1b+ p2b+} {p1d+ p2d+} {p1db+ p2db+} {f1+ f2+} {f2g+ f1g+} {cs+}
}
trunk_column $middle $pairs 1.6
set order [concat $middle {*}$pairs {*}$local]
set long [lsearch -all -inline -not -regexp [concat $middle {*}$pairs] {^avdd$|^avss$}]
set pairs [concat $pairs $local]

start clkgen
set blocks {}
set slotted [dict create]
# slot 2 is wider for the 2 um gates of the Schmitt stages
set starts {0.0}
foreach width {5.6 5.6 7.2 5.6 5.6 5.6 5.6 5.6 5.6 5.6} { lappend starts [expr {[lindex $starts end] + $width}] }

# Lower rows: the clock buffers, the non-overlap gates and the first drivers. Upper rows: the Schmitt
# stages and the delayed drivers. Each inverter sits next to the nodes it drives.
set low_n {
    {
        {sg13_hv_nmos m10 0.3 0.45 1 csb cs avss avss}
        {sg13_hv_nmos m12 0.5 0.45 1 ck csb avss avss}
        {sg13_hv_nmos m27 0.5 0.45 1 n1 csb avss avss}
        {sg13_hv_nmos m28 0.5 0.45 1 n1 f2 avss avss}
        {sg13_hv_nmos m30 0.5 0.45 1 x1a n1 avss avss}
        {sg13_hv_nmos m34 1.5 0.45 1 p1 x1a avss avss}
        {sg13_hv_nmos m32 0.5 0.45 1 x1b x1a avss avss}
        {sg13_hv_nmos m36 1.5 0.45 1 p1b x1b avss avss}
        {sg13_hv_nmos m38 0.3 0.45 1 d1r x1b avss avss}
        {sg13_hv_nmos m52 0.3 0.45 1 f1 e1 avss avss}
    } {
        {sg13_hv_nmos m20 0.3 0.45 1 rr rnb avss avss}
        {sg13_hv_nmos m22 0.5 0.45 1 rst rr avss avss}
        {sg13_hv_nmos m55 0.5 0.45 1 n2 cs avss avss}
        {sg13_hv_nmos m56 0.5 0.45 1 n2 f1 avss avss}
        {sg13_hv_nmos m58 0.5 0.45 1 x2a n2 avss avss}
        {sg13_hv_nmos m62 1.5 0.45 1 p2 x2a avss avss}
        {sg13_hv_nmos m60 0.5 0.45 1 x2b x2a avss avss}
        {sg13_hv_nmos m64 1.5 0.45 1 p2b x2b avss avss}
        {sg13_hv_nmos m66 0.3 0.45 1 d2r x2b avss avss}
        {sg13_hv_nmos m80 0.3 0.45 1 f2 e2 avss avss}
    }
}
set low_p {
    {
        {sg13_hv_pmos m9 0.7 0.45 1 csb cs avdd avdd}
        {sg13_hv_pmos m11 1.2 0.45 1 ck csb avdd avdd}
        {sg13_hv_pmos m25 2 0.45 1 n1_x csb avdd avdd}
        {sg13_hv_pmos m26 2 0.45 1 n1 f2g+ n1_x avdd}
        {sg13_hv_pmos m29 1.2 0.45 1 x1a n1 avdd avdd}
        {sg13_hv_pmos m33 3.5 0.45 1 p1+ x1a avdd avdd}
        {sg13_hv_pmos m31 1.2 0.45 1 x1b x1a avdd avdd}
        {sg13_hv_pmos m35 3.5 0.45 1 p1b+ x1b avdd avdd}
        {sg13_hv_pmos m37 0.7 0.45 1 d1r x1b avdd avdd}
        {sg13_hv_pmos m51 0.7 0.45 1 f1+ e1 avdd avdd}
    } {
        {sg13_hv_pmos m19 0.7 0.45 1 rr rnb avdd avdd}
        {sg13_hv_pmos m21 1.2 0.45 1 rst rr avdd avdd}
        {sg13_hv_pmos m53 2 0.45 1 n2_x cs avdd avdd}
        {sg13_hv_pmos m54 2 0.45 1 n2 f1g+ n2_x avdd}
        {sg13_hv_pmos m57 1.2 0.45 1 x2a n2 avdd avdd}
        {sg13_hv_pmos m61 3.5 0.45 1 p2+ x2a avdd avdd}
        {sg13_hv_pmos m59 1.2 0.45 1 x2b x2a avdd avdd}
        {sg13_hv_pmos m63 3.5 0.45 1 p2b+ x2b avdd avdd}
        {sg13_hv_pmos m65 0.7 0.45 1 d2r x2b avdd avdd}
        {sg13_hv_pmos m79 0.7 0.45 1 f2+ e2 avdd avdd}
    }
}
set high_n {
    {
        {sg13_hv_nmos m4 0.5 0.45 1 c_sn clk avss avss}
        {sg13_hv_nmos m5 0.5 0.45 1 cb clk c_sn avss}
        {sg13_hv_nmos m6 0.3 2 1 avdd cb c_sn avss}
        {sg13_hv_nmos m8 0.3 0.45 1 cs+ cb avss avss}
        {sg13_hv_nmos m48 1 0.45 1 p1db d1d avss avss}
        {sg13_hv_nmos m46 1 0.45 1 p1d+ d1c avss avss}
        {sg13_hv_nmos m44 0.3 0.45 1 d1d d1c avss avss}
        {sg13_hv_nmos m42 0.3 0.45 1 d1c d1b avss avss}
        {sg13_hv_nmos m40 0.3 0.45 1 d1b d1a avss avss}
        {sg13_hv_nmos m50 0.3 0.45 1 e1r p1d avss avss}
    } {
        {sg13_hv_nmos m16 0.5 0.45 1 r_sn rst_n avss avss}
        {sg13_hv_nmos m17 0.5 0.45 1 rnb rst_n r_sn avss}
        {sg13_hv_nmos m18 0.3 2 1 avdd rnb r_sn avss}
        {sg13_hv_nmos m24 0.5 0.45 1 rstb rnb avss avss}
        {sg13_hv_nmos m76 0.3 0.45 1 p2db d2d avss avss}
        {sg13_hv_nmos m74 0.7 0.45 1 p2d+ d2c avss avss}
        {sg13_hv_nmos m72 0.3 0.45 1 d2d d2c avss avss}
        {sg13_hv_nmos m70 0.3 0.45 1 d2c d2b avss avss}
        {sg13_hv_nmos m68 0.3 0.45 1 d2b d2a avss avss}
        {sg13_hv_nmos m78 0.3 0.45 1 e2r p2d avss avss}
    }
}
set high_p {
    {
        {sg13_hv_pmos m1 1 0.45 1 c_sp clk avdd avdd}
        {sg13_hv_pmos m2 1 0.45 1 cb clk c_sp avdd}
        {sg13_hv_pmos m3 0.3 2 1 avss cb c_sp avdd}
        {sg13_hv_pmos m7 0.7 0.45 1 cs+ cb avdd avdd}
        {sg13_hv_pmos m47 2.5 0.45 1 p1db+ d1d avdd avdd}
        {sg13_hv_pmos m45 2.5 0.45 1 p1d+ d1c avdd avdd}
        {sg13_hv_pmos m43 0.8 0.45 1 d1d d1c avdd avdd}
        {sg13_hv_pmos m41 0.8 0.45 1 d1c d1b avdd avdd}
        {sg13_hv_pmos m39 0.7 0.45 1 d1b d1a avdd avdd}
        {sg13_hv_pmos m49 0.7 0.45 1 e1r p1d+ avdd avdd}
    } {
        {sg13_hv_pmos m13 1 0.45 1 r_sp rst_n avdd avdd}
        {sg13_hv_pmos m14 1 0.45 1 rnb rst_n r_sp avdd}
        {sg13_hv_pmos m15 0.3 2 1 avss rnb r_sp avdd}
        {sg13_hv_pmos m23 1.2 0.45 1 rstb rnb avdd avdd}
        {sg13_hv_pmos m75 0.7 0.45 1 p2db+ d2d avdd avdd}
        {sg13_hv_pmos m73 1.7 0.45 1 p2d+ d2c avdd avdd}
        {sg13_hv_pmos m71 0.7 0.45 1 d2d d2c avdd avdd}
        {sg13_hv_pmos m69 0.7 0.45 1 d2c d2b avdd avdd}
        {sg13_hv_pmos m67 0.7 0.45 1 d2b d2a avdd avdd}
        {sg13_hv_pmos m77 0.7 0.45 1 e2r p2d+ avdd avdd}
    }
}

# Each channel holds the tracks of the up pins below it under those of the down pins above it, so
# the risers of the two rows never share a height.
proc channel_items {nets} {
    global order pairs long
    return [pair_items $nets $order $pairs $long]
}
set y [channel 0.0 [channel_items [concat d1r e1 d2r e2 [row_nets [concat {*}$low_n] down]]]]
set base [expr {$y + 2.0}]
slot_row $base $starts {*}$low_n
set y [channel [expr {[top_of] + 1.0}] [channel_items [row_nets [concat {*}$low_n] up]]]
set y [channel [expr {$y + 0.8}] [channel_items [row_nets [concat {*}$low_p] down]]]
slot_row [expr {$y + 2.5}] $starts {*}$low_p
set y [channel [expr {[top_of] + 1.0}] [channel_items [row_nets [concat {*}$low_p] up]]]
set y [channel [expr {$y + 0.8}] [channel_items [row_nets [concat {*}$high_n] down]]]
slot_row [expr {$y + 2.0}] $starts {*}$high_n
set y [channel [expr {[top_of] + 1.0}] [channel_items [row_nets [concat {*}$high_n] up]]]
set y [channel [expr {$y + 0.8}] [channel_items [row_nets [concat {*}$high_p] down]]]
slot_row [expr {$y + 2.5}] $starts {*}$high_p
set y [channel [expr {[top_of] + 1.0}] [channel_items [concat d1a e1r d2a e2r avss [row_nets [concat {*}$high_p] up]]]]
narrow_pads [concat {*}$low_n {*}$low_p {*}$high_n {*}$high_p]

# delay resistors upright beside the rows, the first tap entering at the bottom and the second at
# the top; each capacitor sits at the end of its resistor
set edge [expr {$column + [lindex $starts end]}]
foreach sign {-1 1} side {left right} names {{r1 r2 c1 c2} {r3 r4 c3 c4}} nets {{d1r d1a e1r e1} {d2r d2a e2r e2}} {
    lassign $names first second upper lower
    lassign $nets tap plate tapb plateb
    set x [expr {$sign * ($edge + 1.5)}]
    lassign [resistor $first 0.5 76 [expr {$x - 0.25}] $base $plate $tap] rx0 ry0 rx1 ry1
    set x [expr {$x + $sign * 2.0}]
    resistor $second 0.5 76 [expr {$x - 0.25}] $base $tapb $plateb
    set inner [expr {$x + $sign * 2.5}]
    set outer [expr {$inner + $sign * 10.5}]
    mim $upper 9.3 [expr {min($inner, $outer)}] [expr {$ry1 - 10.5}] $side $plate avss up
    set outer [expr {$inner + $sign * 12.7}]
    mim $lower 11.5 [expr {min($inner, $outer)}] $base $side $plateb avss down
}

lane_trunks [lmap pair $local {lindex $pair 0}] $starts $pairs
foreach {alias net} {p1+ p1 p1b+ p1b p1d+ p1d p1db+ p1db f1+ f1 f2g+ f2 p2+ p2 p2b+ p2b p2d+ p2d p2db+ p2db f2+ f2 f1g+ f1 cs+ cs} {
    relay $alias $net
}
wire

# double ring: substrate taps inside, n-well taps outside
lassign [double_ring] x0 y0 x1 y1
set bottom [expr {$y0 - $ring_outer - 1.0}]
set top [expr {$y1 + $ring_outer + 1.0}]

# phases, reset and supplies leave at the bottom edge toward the integrators, clk and rst_n at the top
set below {p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ck avdd avss}
trunks $bottom $below
foreach net {clk rst_n} {
    set x [dict get $trunk $net]
    rect metal4 [expr {$x - 0.15}] [lindex [dict get $reach $net] 1] [expr {$x + 0.15}] $top
}

set number 0
foreach net {clk rst_n} {
    set x [dict get $trunk $net]
    edge_pin $net metal4 [expr {$x - 0.15}] [expr {$top - 1.0}] [expr {$x + 0.15}] $top [incr number]
}
foreach net $below {
    set x [dict get $trunk $net]
    edge_pin $net metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 1.0}] [incr number]
}

write_gds clkgen
quit -noprompt
