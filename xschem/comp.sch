v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 80 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 120 0 0 {name=p3 lab=p1}
C {ipin.sym} -200 160 0 0 {name=p4 lab=p1b}
C {ipin.sym} -200 200 0 0 {name=p5 lab=rst}
C {opin.sym} -200 240 0 0 {name=p6 lab=y}
C {opin.sym} -200 280 0 0 {name=p7 lab=yb}
C {iopin.sym} -200 320 0 0 {name=p8 lab=avdd}
C {iopin.sym} -200 360 0 0 {name=p9 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=avss}
T {offset 3 mV sigma} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=avss}
T {offset 3 mV sigma} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=sb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=rb}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=avss}
T {fast regeneration, 4.5 mV sigma} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 0 0 0 {name=M4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 lab=rb}
C {lab_pin.sym} 1040 0 0 0 {name=l14 lab=sb}
C {lab_pin.sym} 1080 30 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 1080 0 0 0 {name=l16 lab=avss}
T {fast regeneration, 4.5 mV sigma} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=rb}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=avdd}
T {fast regeneration, 3 mV sigma} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=rb}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=avdd}
T {fast regeneration, 3 mV sigma} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 0 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1700 0 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 1740 30 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 1740 0 0 0 {name=l28 lab=avss}
T {slow fall, loser stays over 1.6 V} 1660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 0 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 lab=avdd}
C {lab_pin.sym} 1920 0 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 1960 30 0 0 {name=l31 lab=sb}
C {lab_pin.sym} 1960 0 0 0 {name=l32 lab=avdd}
T {precharge in 20 ns} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 2140 0 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 2180 30 0 0 {name=l35 lab=rb}
C {lab_pin.sym} 2180 0 0 0 {name=l36 lab=avdd}
T {precharge in 20 ns} 2100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 0 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 2360 0 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 2400 30 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 2400 0 0 0 {name=l40 lab=avdd}
T {clears memory of xp} 2320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 2620 30 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 2620 0 0 0 {name=l44 lab=avdd}
T {clears memory of xn} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 220 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 380 220 0 0 {name=l46 lab=sb}
C {lab_pin.sym} 420 250 0 0 {name=l47 lab=s}
C {lab_pin.sym} 420 220 0 0 {name=l48 lab=avdd}
T {weak, trips near 1 V} 340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 220 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l49 lab=s}
C {lab_pin.sym} 600 220 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 640 250 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 640 220 0 0 {name=l52 lab=avss}
T {strong, trips near 1 V} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 220 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l53 lab=avdd}
C {lab_pin.sym} 820 220 0 0 {name=l54 lab=rb}
C {lab_pin.sym} 860 250 0 0 {name=l55 lab=r}
C {lab_pin.sym} 860 220 0 0 {name=l56 lab=avdd}
T {weak, trips near 1 V} 780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 220 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l57 lab=r}
C {lab_pin.sym} 1040 220 0 0 {name=l58 lab=rb}
C {lab_pin.sym} 1080 250 0 0 {name=l59 lab=avss}
C {lab_pin.sym} 1080 220 0 0 {name=l60 lab=avss}
T {strong, trips near 1 V} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1260 220 0 0 {name=l62 lab=r}
C {lab_pin.sym} 1300 250 0 0 {name=l63 lab=avss}
C {lab_pin.sym} 1300 220 0 0 {name=l64 lab=avss}
T {latch, not critical} 1220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1480 220 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1520 250 0 0 {name=l67 lab=avss}
C {lab_pin.sym} 1520 220 0 0 {name=l68 lab=avss}
T {latch, not critical} 1440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 220 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 190 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1700 220 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1740 250 0 0 {name=l71 lab=avss}
C {lab_pin.sym} 1740 220 0 0 {name=l72 lab=avss}
T {holds q low in reset} 1660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 220 0 0 {name=M19 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 190 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 1920 220 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 1960 250 0 0 {name=l75 lab=q2}
C {lab_pin.sym} 1960 220 0 0 {name=l76 lab=avdd}
T {three in series} 1880 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 220 0 0 {name=M20 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 190 0 0 {name=l77 lab=q2}
C {lab_pin.sym} 2140 220 0 0 {name=l78 lab=r}
C {lab_pin.sym} 2180 250 0 0 {name=l79 lab=q3}
C {lab_pin.sym} 2180 220 0 0 {name=l80 lab=avdd}
T {three in series} 2100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 220 0 0 {name=M21 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 190 0 0 {name=l81 lab=q3}
C {lab_pin.sym} 2360 220 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 2400 250 0 0 {name=l83 lab=q}
C {lab_pin.sym} 2400 220 0 0 {name=l84 lab=avdd}
T {three in series} 2320 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 220 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 190 0 0 {name=l85 lab=avdd}
C {lab_pin.sym} 2580 220 0 0 {name=l86 lab=s}
C {lab_pin.sym} 2620 250 0 0 {name=l87 lab=qb1}
C {lab_pin.sym} 2620 220 0 0 {name=l88 lab=avdd}
T {latch, not critical} 2540 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 440 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l89 lab=qb1}
C {lab_pin.sym} 380 440 0 0 {name=l90 lab=q}
C {lab_pin.sym} 420 470 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 420 440 0 0 {name=l92 lab=avdd}
T {latch, not critical} 340 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 440 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 600 440 0 0 {name=l94 lab=s}
C {lab_pin.sym} 640 470 0 0 {name=l95 lab=avss}
C {lab_pin.sym} 640 440 0 0 {name=l96 lab=avss}
T {latch, not critical} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 820 440 0 0 {name=l98 lab=q}
C {lab_pin.sym} 860 470 0 0 {name=l99 lab=avss}
C {lab_pin.sym} 860 440 0 0 {name=l100 lab=avss}
T {latch, not critical} 780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 440 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 410 0 0 {name=l101 lab=avdd}
C {lab_pin.sym} 1040 440 0 0 {name=l102 lab=q}
C {lab_pin.sym} 1080 470 0 0 {name=l103 lab=yb}
C {lab_pin.sym} 1080 440 0 0 {name=l104 lab=avdd}
T {edge 2 ns into 30 f} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 440 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l105 lab=yb}
C {lab_pin.sym} 1260 440 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1300 470 0 0 {name=l107 lab=avss}
C {lab_pin.sym} 1300 440 0 0 {name=l108 lab=avss}
T {edge 2 ns into 30 f} 1220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 440 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l109 lab=avdd}
C {lab_pin.sym} 1480 440 0 0 {name=l110 lab=yb}
C {lab_pin.sym} 1520 470 0 0 {name=l111 lab=y}
C {lab_pin.sym} 1520 440 0 0 {name=l112 lab=avdd}
T {edge 2 ns into 30 f} 1440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 440 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 410 0 0 {name=l113 lab=y}
C {lab_pin.sym} 1700 440 0 0 {name=l114 lab=yb}
C {lab_pin.sym} 1740 470 0 0 {name=l115 lab=avss}
C {lab_pin.sym} 1740 440 0 0 {name=l116 lab=avss}
T {edge 2 ns into 30 f} 1660 490 0 0 0.2 0.2 {}
T {p1b is not used by this cut} -200 420 0 0 0.2 0.2 {}
