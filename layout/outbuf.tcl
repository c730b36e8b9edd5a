drc off
source [file join [file dirname [info script]] draw.tcl]

# bitstream path left of the column, clock path mirrored on the right
set middle {avss dvdd}
set pairs {{y ck} {yb ckb} {bs clkd}}
trunk_column $middle $pairs

start outbuf

set y [channel 0.0 {y/ck avss yb/ckb}]
set y [expr {$y + 2.0}]
mixed_row $y {
    {sg13_hv_nmos m2 0.5 0.45 1 yb y avss avss}
    {sg13_hv_nmos m4 0.8 0.45 1 bs yb avss avss}
} {
    {sg13_hv_nmos m6 0.5 0.45 1 ckb ck avss avss}
    {sg13_hv_nmos m8 0.8 0.45 1 clkd ckb avss avss}
}
set y [channel [expr {[top_of] + 1.0}] {yb/ckb bs/clkd}]
set y [channel [expr {$y + 0.8}] {dvdd y/ck yb/ckb}]
set y [expr {$y + 2.5}]
mixed_row $y {
    {sg13_hv_pmos m1 2 0.45 1 yb y dvdd dvdd}
    {sg13_hv_pmos m3 3 0.45 1 bs yb dvdd dvdd}
} {
    {sg13_hv_pmos m5 2 0.45 1 ckb ck dvdd dvdd}
    {sg13_hv_pmos m7 3 0.45 1 clkd ckb dvdd dvdd}
}
set y [channel [expr {[top_of] + 1.0}] {yb/ckb bs/clkd}]
wire

# y enters from comp on the left, ck and the supplies from the channel below, bs and clkd leave at the top
lassign [cell_outline] x0 y0 x1 y1
set left [expr {$x0 - 1.0}]
set bottom [expr {$y0 - 1.0}]
set top [expr {$y1 + 1.0}]
trunks $bottom {ck dvdd avss}
trunks $top {bs clkd}
set yy [lindex [dict get $tracks y] 0]
rect metal3 $left [expr {$yy - 0.15}] [dict get $trunk y] [expr {$yy + 0.15}]

set number 0
edge_pin y metal3 $left [expr {$yy - 0.15}] [expr {$left + 1.0}] [expr {$yy + 0.15}] [incr number]
set x [dict get $trunk ck]
edge_pin ck metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 1.0}] [incr number]
foreach net {bs clkd} {
    set x [dict get $trunk $net]
    edge_pin $net metal4 [expr {$x - 0.15}] [expr {$top - 1.0}] [expr {$x + 0.15}] $top [incr number]
}
foreach net {dvdd avss} {
    set x [dict get $trunk $net]
    edge_pin $net metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 1.0}] [incr number]
}

select top cell
expand
gds write outbuf.gds
quit -noprompt
