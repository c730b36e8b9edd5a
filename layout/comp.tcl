drc off
source [file join [file dirname [info script]] draw.tcl]

set middle {avss tail p1 p1b rst q2 q3 qb1 q qb y yb avdd}
set pairs {{s r} {sb rb} {xp xn} {inp inn}}
trunk_column $middle $pairs

start comp
set wide {}

# Tracks of the latch and input nodes (marked =) are stretched across the matched rows and get mirrored
# neighbours, so that each node carries the wiring load of its partner. 3 fF more on sb than on rb had
# given 7 mV of offset.

# input pair, halves A B left and B A right, dummies at the ends, tail outside
set y [matched_channel 0.0 {p1 =avss =inp =tail =inn avss}]
set y [expr {$y + 2.0}]
mixed_row $y {
    {sg13_hv_nmos m1a 5 1 1 xp inp tail avss}
    {sg13_hv_nmos m2a 5 1 1 xn inn tail avss}
    {sg13_hv_nmos dn1a 5 1 1 avss avss avss avss}
    {sg13_hv_nmos m7 1 1 1 tail p1 avss avss}
} {
    {sg13_hv_nmos m1b 5 1 1 xp inp tail avss}
    {sg13_hv_nmos m2b 5 1 1 xn inn tail avss}
    {sg13_hv_nmos dn1b 5 1 1 avss avss avss avss}
}

# latch nmos pair
set y [matched_channel [expr {[top_of] + 1.0}] {tail =avss =xp =avss =xn =avss}]
set y [matched_channel [expr {$y + 0.8}] {=avss =xp =sb =avss =rb =xn =avss}]
set y [expr {$y + 2.0}]
mixed_row $y {
    {sg13_hv_nmos m3a 2 0.6 1 sb rb xp avss}
    {sg13_hv_nmos m4a 2 0.6 1 rb sb xn avss}
    {sg13_hv_nmos dn2a 2 0.6 1 avss avss avss avss}
} {
    {sg13_hv_nmos m3b 2 0.6 1 sb rb xp avss}
    {sg13_hv_nmos m4b 2 0.6 1 rb sb xn avss}
    {sg13_hv_nmos dn2b 2 0.6 1 avss avss avss avss}
}

# latch pmos pair and precharge
set y [matched_channel [expr {[top_of] + 1.0}] {=avss =sb =avss =rb =avss}]
set y [matched_channel [expr {$y + 0.8}] {=avdd =rb =p1 =sb =avdd}]
set y [expr {$y + 2.5}]
mixed_row $y {
    {sg13_hv_pmos m5a 2 0.6 1 sb rb avdd avdd}
    {sg13_hv_pmos m6a 2 0.6 1 rb sb avdd avdd}
    {sg13_hv_pmos dp1a 2 0.6 1 avdd avdd avdd avdd}
    {sg13_hv_pmos m8 1 0.45 1 sb p1 avdd avdd}
    {sg13_hv_pmos m10 1 0.45 1 xp p1 avdd avdd}
} {
    {sg13_hv_pmos m5b 2 0.6 1 sb rb avdd avdd}
    {sg13_hv_pmos m6b 2 0.6 1 rb sb avdd avdd}
    {sg13_hv_pmos dp1b 2 0.6 1 avdd avdd avdd avdd}
    {sg13_hv_pmos m9 1 0.45 1 rb p1 avdd avdd}
    {sg13_hv_pmos m11 1 0.45 1 xn p1 avdd avdd}
}

# latch inverters and sr latch, nmos
set y [matched_channel [expr {[top_of] + 1.0}] {=avdd =xp =sb =avdd =rb =xn =avdd}]
set y [matched_channel [expr {$y + 0.8}] {=avss sb/rb s/r rst qb q yb}]
set y [expr {$y + 2.0}]
mixed_row $y {
    {sg13_hv_nmos m13 2 0.45 1 s sb avss avss}
    {sg13_hv_nmos m24 1 0.45 1 qb s avss avss}
    {sg13_hv_nmos m25 1 0.45 1 qb q avss avss}
    {sg13_hv_nmos m27 1 0.45 1 yb q avss avss}
    {sg13_hv_nmos m29 1 0.45 1 y yb avss avss}
} {
    {sg13_hv_nmos m15 2 0.45 1 r rb avss avss}
    {sg13_hv_nmos m16 1 0.45 1 q r avss avss}
    {sg13_hv_nmos m17 1 0.45 1 q qb avss avss}
    {sg13_hv_nmos m18 1 0.45 1 q rst avss avss}
}

# latch inverters and sr latch, pmos
set y [channel [expr {[top_of] + 1.0}] {s/r q qb yb y}]
set y [matched_channel [expr {$y + 0.8}] {q qb yb rst q2 q3 qb1 s/r sb/rb =avdd}]
set y [expr {$y + 2.5}]
mixed_row $y {
    {sg13_hv_pmos m12 0.5 0.45 1 s sb avdd avdd}
    {sg13_hv_pmos m22 2 0.45 1 qb1 s avdd avdd}
    {sg13_hv_pmos m23 2 0.45 1 qb q qb1 avdd}
    {sg13_hv_pmos m26 2 0.45 1 yb q avdd avdd}
    {sg13_hv_pmos m28 2 0.45 1 y yb avdd avdd}
} {
    {sg13_hv_pmos m14 0.5 0.45 1 r rb avdd avdd}
    {sg13_hv_pmos m19 3 0.45 1 q2 rst avdd avdd}
    {sg13_hv_pmos m20 3 0.45 1 q3 r q2 avdd}
    {sg13_hv_pmos m21 3 0.45 1 q qb q3 avdd}
}
set y [channel [expr {[top_of] + 1.0}] {s/r qb1 qb q2 q3 q yb y}]

# marked tracks reach the outer edge of the widest matched row
set edge 0.0
foreach name {dn1a dn1b dn2a dn2b dp1a dp1b} {
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set edge [expr {max($edge, abs($x0), abs($x1))}]
}
select clear
widen [expr {-$edge}] $edge
wire

# double ring: substrate taps inside, n-well taps outside
lassign [double_ring] x0 y0 x1 y1
set left [expr {$x0 - $ring_outer - 1.0}]
set right [expr {$x1 + $ring_outer + 1.0}]
set bottom [expr {$y0 - $ring_outer - 1.0}]

# inputs, phases and supplies leave at the bottom edge, where the channel runs
set below {inp inn p1 rst avdd avss}
trunks $bottom $below

# p1b drives nothing, as in the schematic
set xp1b [dict get $trunk p1b]
rect metal4 [expr {$xp1b - 0.15}] $bottom [expr {$xp1b + 0.15}] [expr {$bottom + 2.0}]

# y leaves on both sides, to dacsel and to outbuf, and yb beside it to outbuf
set yy [lindex [dict get $tracks y] end]
set yyb [lindex [dict get $tracks yb] end]
rect metal3 $left [expr {$yy - 0.15}] $right [expr {$yy + 0.15}]
rect metal3 [dict get $trunk yb] [expr {$yyb - 0.15}] $right [expr {$yyb + 0.15}]

# ports in the order of the schematic
set number 0
foreach net {inp inn p1 p1b rst} {
    set x [dict get $trunk $net]
    edge_pin $net metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 1.0}] [incr number]
}
edge_pin y metal3 $left [expr {$yy - 0.15}] [expr {$left + 1.0}] [expr {$yy + 0.15}] [incr number]
edge_pin yb metal3 [expr {$right - 1.0}] [expr {$yyb - 0.15}] $right [expr {$yyb + 0.15}] [incr number]
foreach net {avdd avss} {
    set x [dict get $trunk $net]
    edge_pin $net metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 1.0}] [incr number]
}

# second label of y at the right edge
rect metal3 [expr {$right - 1.0}] [expr {$yy - 0.15}] $right [expr {$yy + 0.15}]
label y c metal3

select top cell
expand
gds write comp.gds
quit -noprompt
