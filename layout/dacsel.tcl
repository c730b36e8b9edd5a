drc off
source [file join [file dirname [info script]] draw.tcl]

# dacp gates left of the column, dacn gates mirrored on the right, the y inverter at the right end
set middle {avss p2d y yb avdd}
set pairs {{selp_mid seln_mid} {selp_b seln_b} {dacp dacn} {dacpb dacnb}}
trunk_column $middle $pairs

start dacsel

set y [channel 0.0 {y p2d selp_mid/seln_mid yb selp_b/seln_b dacp/dacn avss}]
set y [expr {$y + 2.0}]
mixed_row $y {
    {sg13_hv_nmos m6 1 0.45 1 selp_mid y avss avss}
    {sg13_hv_nmos m5 1 0.45 1 selp_b p2d selp_mid avss}
    {sg13_hv_nmos m8 0.8 0.45 1 dacp selp_b avss avss}
    {sg13_hv_nmos m10 1.5 0.45 1 dacpb dacp avss avss}
} {
    {sg13_hv_nmos m14 1 0.45 1 seln_mid yb avss avss}
    {sg13_hv_nmos m13 1 0.45 1 seln_b p2d seln_mid avss}
    {sg13_hv_nmos m16 0.8 0.45 1 dacn seln_b avss avss}
    {sg13_hv_nmos m18 1.5 0.45 1 dacnb dacn avss avss}
    {sg13_hv_nmos m2 0.5 0.45 1 yb y avss avss}
}
set y [channel [expr {[top_of] + 1.0}] {selp_mid/seln_mid selp_b/seln_b yb dacp/dacn dacpb/dacnb}]
set y [channel [expr {$y + 0.8}] {avdd y p2d yb selp_b/seln_b dacp/dacn avdd}]
set y [expr {$y + 2.5}]
mixed_row $y {
    {sg13_hv_pmos m4 1 0.45 1 selp_b y avdd avdd}
    {sg13_hv_pmos m3 1 0.45 1 selp_b p2d avdd avdd}
    {sg13_hv_pmos m7 2.4 0.45 1 dacp selp_b avdd avdd}
    {sg13_hv_pmos m9 4.5 0.45 1 dacpb dacp avdd avdd}
} {
    {sg13_hv_pmos m12 1 0.45 1 seln_b yb avdd avdd}
    {sg13_hv_pmos m11 1 0.45 1 seln_b p2d avdd avdd}
    {sg13_hv_pmos m15 2.4 0.45 1 dacn seln_b avdd avdd}
    {sg13_hv_pmos m17 4.5 0.45 1 dacnb dacn avdd avdd}
    {sg13_hv_pmos m1 1.5 0.45 1 yb y avdd avdd}
}
set y [channel [expr {[top_of] + 1.0}] {selp_b/seln_b yb dacp/dacn dacpb/dacnb}]
wire

# double ring: substrate taps inside, n-well taps outside
lassign [double_ring] x0 y0 x1 y1
set right [expr {$x1 + $ring_outer + 1.0}]
set bottom [expr {$y0 - $ring_outer - 1.0}]

# y enters from comp on the right; p2d, the supplies and the reference selection use the channel below
set below {p2d dacp dacpb dacn dacnb avdd avss}
trunks $bottom $below
set yy [lindex [dict get $tracks y] 0]
rect metal3 [dict get $trunk y] [expr {$yy - 0.15}] $right [expr {$yy + 0.15}]

set number 0
edge_pin y metal3 [expr {$right - 1.0}] [expr {$yy - 0.15}] $right [expr {$yy + 0.15}] [incr number]
foreach net {p2d dacp dacpb dacn dacnb avdd avss} {
    set x [dict get $trunk $net]
    edge_pin $net metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 1.0}] [incr number]
}

select top cell
expand
gds write dacsel.gds
quit -noprompt
