drc off
source [file join [file dirname [info script]] draw.tcl]

# bias and common-mode nets about cmc in the middle, clocks outermost behind avss and avdd
set middle {vbcn vcm vbn cmc vbp tail vbcp}
set pairs {{srcp srcn} {foldp foldn} {outp outn} {bottom_p bottom_n} {inn inp} {sump summ}
           {top_p top_n} {vinp vinn} {refbp refbn} {reftp reftn} {vrefp vrefn} {avss avdd}
           {rst rstb} {dacp dacpb} {dacn dacnb} {p1d p1db} {p2 p2b} {p1 p1b}}
trunk_column $middle $pairs

# sc1

start sc1

# 1 pF units: each side has Ci (I) in the two columns about Cs (S), three rows deep, in a ring of
# dummies (d)
set plan {
    {d d d d d d d d}
    {d Ip Sp Ip In Sn In d}
    {d Ip Sp Ip In Sn In d}
    {d Ip Sp Ip In Sn In d}
    {d d d d d d d d}
}
set plates {Sp {top_p bottom_p} Sn {top_n bottom_n} Ip {sump outp} In {summ outn}}
set y [unit_array 25.8 6.0 $plan $plates 0.0]
set y [array_tracks [expr {$y + 2.0}] {outp/outn bottom_p/bottom_n avss}]
set y [array_buses [expr {$y + 2.0}] {top_p/top_n sump/summ}]

# switch rows: nmos over the array, pmos above, p side left and n side right; clocks nearest the
# gates, behind a supply track
set y [channel [expr {$y - 1.0}] {sump/summ vinp/vinn vrefp vcm vrefn avss rst p2 p1 dacn dacp p1d}]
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
set y [channel [expr {$y + 0.8}] {sump/summ vinp/vinn vrefp vcm vrefn avdd rstb p2b p1b dacnb dacpb p1db}]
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

# sc1's own pins, so that the cell can be extracted alone
foreach net {vinp vinn vrefp vrefn vcm sump summ outp outn p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb
             rst rstb avdd avss} {
    set x [dict get $trunk $net]
    lassign [dict get $reach $net] low high
    set y [expr {($low + $high) / 2.0}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    label $net c metal4
}

# ota1: each matched pair in two halves, A B left and B A right of the column, dummies at the row
# ends; the common-mode switches in a row of their own at the top, away from the output and bias
# channels

start ota1
set caps {}
set y [channel 0.0 {avss vbn cmc}]
set y [expr {$y + 2.0}]
row $y {
    {sg13_hv_nmos m11a 10 2.8 4 foldn vbn avss avss}
    {sg13_hv_nmos m10a 10 2.8 4 foldp vbn avss avss}
    {sg13_hv_nmos m13a 8 2.8 4 foldn cmc avss avss}
    {sg13_hv_nmos m12a 8 2.8 4 foldp cmc avss avss}
    {sg13_hv_nmos dn1a 8 2.8 2 avss avss avss avss}
} {
    {sg13_hv_nmos m11b 10 2.8 4 foldn vbn avss avss}
    {sg13_hv_nmos m10b 10 2.8 4 foldp vbn avss avss}
    {sg13_hv_nmos m13b 8 2.8 4 foldn cmc avss avss}
    {sg13_hv_nmos m12b 8 2.8 4 foldp cmc avss avss}
    {sg13_hv_nmos dn1b 8 2.8 2 avss avss avss avss}
}
set y [channel [expr {[top_of] + 1.0}] {avss foldp vbcn foldn avss}]
set y [expr {$y + 2.0}]
row $y {
    {sg13_hv_nmos m9a 5 1 12 outn vbcn foldn avss}
    {sg13_hv_nmos m8a 5 1 12 outp vbcn foldp avss}
    {sg13_hv_nmos dn2a 5 1 2 avss avss avss avss}
} {
    {sg13_hv_nmos m9b 5 1 12 outn vbcn foldn avss}
    {sg13_hv_nmos m8b 5 1 12 outp vbcn foldp avss}
    {sg13_hv_nmos dn2b 5 1 2 avss avss avss avss}
}
set y [channel [expr {[top_of] + 1.0}] {avss outp avss outn avss}]
set y [channel [expr {$y + 0.8}] {avdd srcp vbcp srcn avdd}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_pmos m7a 5 0.5 12 outn vbcp srcn avdd}
    {sg13_hv_pmos m6a 5 0.5 12 outp vbcp srcp avdd}
    {sg13_hv_pmos dp1a 5 0.5 2 avdd avdd avdd avdd}
} {
    {sg13_hv_pmos m7b 5 0.5 12 outn vbcp srcn avdd}
    {sg13_hv_pmos m6b 5 0.5 12 outp vbcp srcp avdd}
    {sg13_hv_pmos dp1b 5 0.5 2 avdd avdd avdd avdd}
}
set y [channel [expr {[top_of] + 1.0}] {avdd outp avdd outn avdd vbp}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_pmos m1a 10 1 11 tail vbp avdd avdd}
    {sg13_hv_pmos m5a 10.5 2 12 srcn vbp avdd avdd}
    {sg13_hv_pmos m4a 10.5 2 12 srcp vbp avdd avdd}
    {sg13_hv_pmos dp2a 10.5 2 2 avdd avdd avdd avdd}
} {
    {sg13_hv_pmos m1b 10 1 11 tail vbp avdd avdd}
    {sg13_hv_pmos m5b 10.5 2 12 srcn vbp avdd avdd}
    {sg13_hv_pmos m4b 10.5 2 12 srcp vbp avdd avdd}
    {sg13_hv_pmos dp2b 10.5 2 2 avdd avdd avdd avdd}
}
set y [channel [expr {[top_of] + 1.0}] {srcp tail srcn}]
set y [channel [expr {$y + 0.8}] {avdd inn avdd inp avdd}]
set y [expr {$y + 2.5}]

# input pair in wells of its own, tied to the tail
row $y {
    {sg13_hv_pmos m3a 10 1.5 12 foldp inn tail tail}
    {sg13_hv_pmos m2a 10 1.5 12 foldn inp tail tail}
    {sg13_hv_pmos dp3a 10 1.5 2 tail tail tail tail}
} {
    {sg13_hv_pmos m3b 10 1.5 12 foldp inn tail tail}
    {sg13_hv_pmos m2b 10 1.5 12 foldn inp tail tail}
    {sg13_hv_pmos dp3b 10 1.5 2 tail tail tail tail}
}
set y [channel [expr {[top_of] + 1.0}] {foldn tail foldp}]

# common-mode switches: clock tracks nearest the gates, avss between them and the signal tracks
set y [channel [expr {$y + 0.8}] {outp/outn vcm vbn cmc avss p1 p2 p1b p2b avdd}]
set y [expr {$y + 2.5}]
row $y {
    {sg13_hv_nmos m20 1 0.45 1 reftp p2 cmc avss}
    {sg13_hv_pmos m21 2 0.45 1 reftp p2b cmc avdd}
    {sg13_hv_nmos m18 1 0.45 1 refbp p2 outp avss}
    {sg13_hv_pmos m19 2 0.45 1 refbp p2b outp avdd}
    {sg13_hv_nmos m16 1 0.45 1 reftp p1 vbn avss}
    {sg13_hv_pmos m17 2 0.45 1 reftp p1b vbn avdd}
    {sg13_hv_nmos m14 1 0.45 1 refbp p1 vcm avss}
    {sg13_hv_pmos m15 2 0.45 1 refbp p1b vcm avdd}
} {
    {sg13_hv_nmos m28 1 0.45 1 reftn p2 cmc avss}
    {sg13_hv_pmos m29 2 0.45 1 reftn p2b cmc avdd}
    {sg13_hv_nmos m26 1 0.45 1 refbn p2 outn avss}
    {sg13_hv_pmos m27 2 0.45 1 refbn p2b outn avdd}
    {sg13_hv_nmos m24 1 0.45 1 reftn p1 vbn avss}
    {sg13_hv_pmos m25 2 0.45 1 reftn p1b vbn avdd}
    {sg13_hv_nmos m22 1 0.45 1 refbn p1 vcm avss}
    {sg13_hv_pmos m23 2 0.45 1 refbn p1b vcm avdd}
}
set y [channel [expr {[top_of] + 1.0}] {refbp/refbn reftp/reftn}]

# common-mode feedback capacitors: sense (0.4 pF) near the column, refresh (0.1 pF) outside
set toplines [dict create cmc 0.0 reftp 0.0 reftn 0.0]
set bottomlines [dict create outp {0.0 1.5} refbp {0.0 3.5} refbn {0.0 3.5} outn {0.0 1.5}]
set y [expr {$y + 6.0 + 9.0}]
set x [expr {$column + 2.0 + 8.8}]
capacitor c1 16.33 [expr {-$x}] $y cmc outp $toplines $bottomlines
capacitor c2 16.33 $x $y cmc outn $toplines $bottomlines
set x [expr {$x + 8.8 + 3.0 + 4.7}]
capacitor c3 8.165 [expr {-$x}] $y reftp refbp $toplines $bottomlines
capacitor c4 8.165 $x $y reftn refbn $toplines $bottomlines
set y [buses [expr {$y + 9.0 + 4.0}] {reftp cmc reftn}]
wire
set ota1_bottom -5.0
trunks $ota1_bottom $shared
set ota1_reach $reach

# one substrate ring around the whole amplifier
select top cell
lassign [selection] x0 y0 x1 y1
select clear
substrate_ring [expr {$x0 - 2.0}] -3.0 [expr {$x1 + 2.0}] [expr {$y + 1.0}] [dict get $trunk avss]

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
