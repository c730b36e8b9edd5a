drc off
source [file join [file dirname [info script]] draw.tcl]

trunk_column {avss ibias vbcp vbp psrc avdd nsrc vbn vbcn} {}
start bias

# nmos mirror of ibias: each device in two halves, A B left and B A right of the column
set y [channel 0.0 {avss ibias}]
set y [expr {$y + 2.0}]
row $y {
    {sg13_hv_nmos m1a 5 2 1 ibias ibias avss avss}
    {sg13_hv_nmos m2a 5 2 1 vbp ibias avss avss}
    {sg13_hv_nmos m3a 2.5 2 1 vbcp ibias avss avss}
    {sg13_hv_nmos dn1a 2.5 2 1 avss avss avss avss}
} {
    {sg13_hv_nmos m1b 5 2 1 ibias ibias avss avss}
    {sg13_hv_nmos m2b 5 2 1 vbp ibias avss avss}
    {sg13_hv_nmos m3b 2.5 2 1 vbcp ibias avss avss}
    {sg13_hv_nmos dn1b 2.5 2 1 avss avss avss avss}
}
set y [channel [expr {[top_of] + 1.0}] {ibias vbp vbcp}]

# nmos cascode bias
set y [channel [expr {$y + 0.8}] {avss vbn nsrc vbcn}]
set y [expr {$y + 2.0}]
row $y {
    {sg13_hv_nmos m10a 5 2 1 nsrc vbn avss avss}
    {sg13_hv_nmos m9a 5.5 1 2 vbn vbcn nsrc avss}
    {sg13_hv_nmos m11a 0.85 4 1 vbcn vbcn avss avss}
} {
    {sg13_hv_nmos m10b 5 2 1 nsrc vbn avss avss}
    {sg13_hv_nmos m9b 5.5 1 2 vbn vbcn nsrc avss}
    {sg13_hv_nmos m11b 0.85 4 1 vbcn vbcn avss avss}
}
set y [channel [expr {[top_of] + 1.0}] {nsrc vbn vbcn}]

# pmos mirror of vbp
set y [channel [expr {$y + 0.8}] {avdd vbp}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_pmos m4a 5 1 2 psrc vbp avdd avdd}
    {sg13_hv_pmos m7a 5 1 2 vbn vbp avdd avdd}
    {sg13_hv_pmos m8a 5 1 1 vbcn vbp avdd avdd}
    {sg13_hv_pmos dp1a 5 1 1 avdd avdd avdd avdd}
} {
    {sg13_hv_pmos m4b 5 1 2 psrc vbp avdd avdd}
    {sg13_hv_pmos m7b 5 1 2 vbn vbp avdd avdd}
    {sg13_hv_pmos m8b 5 1 1 vbcn vbp avdd avdd}
    {sg13_hv_pmos dp1b 5 1 1 avdd avdd avdd avdd}
}
set y [channel [expr {[top_of] + 1.0}] {psrc vbn vbcn}]

# pmos cascode bias
set y [channel [expr {$y + 0.8}] {psrc vbcp avdd}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_pmos m5a 5 0.5 2 vbp vbcp psrc avdd}
    {sg13_hv_pmos m6a 1.25 2 1 vbcp vbcp avdd avdd}
} {
    {sg13_hv_pmos m5b 5 0.5 2 vbp vbcp psrc avdd}
    {sg13_hv_pmos m6b 1.25 2 1 vbcp vbcp avdd avdd}
}
set y [channel [expr {[top_of] + 1.0}] {vbp vbcp}]
wire
trunks

set number 0
foreach net {ibias vbp vbcp vbn vbcn avdd avss} {
    set x [dict get $trunk $net]
    lassign [dict get $reach $net] low high
    set y [expr {($low + $high) / 2.0}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    label $net c metal4
    port make [incr number]
}

select top cell
expand
gds write bias.gds
quit -noprompt
