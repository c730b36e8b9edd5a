v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 80 0 0 {name=p2 lab=rst_n}
C {opin.sym} -200 120 0 0 {name=p3 lab=p1}
C {opin.sym} -200 160 0 0 {name=p4 lab=p1b}
C {opin.sym} -200 200 0 0 {name=p5 lab=p1d}
C {opin.sym} -200 240 0 0 {name=p6 lab=p1db}
C {opin.sym} -200 280 0 0 {name=p7 lab=p2}
C {opin.sym} -200 320 0 0 {name=p8 lab=p2b}
C {opin.sym} -200 360 0 0 {name=p9 lab=p2d}
C {opin.sym} -200 400 0 0 {name=p10 lab=p2db}
C {opin.sym} -200 440 0 0 {name=p11 lab=rst}
C {opin.sym} -200 480 0 0 {name=p12 lab=rstb}
C {opin.sym} -200 520 0 0 {name=p13 lab=ck}
C {iopin.sym} -200 560 0 0 {name=p14 lab=avdd}
C {iopin.sym} -200 600 0 0 {name=p15 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l1 lab=c_sp}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=avdd}
T {hysteresis near 0.5 v} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 lab=cb}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 640 -30 0 0 {name=l7 lab=c_sp}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=avdd}
T {hysteresis near 0.5 v} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=avss}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=cb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=c_sp}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=avdd}
T {weak feedback, 0.1 v hysteresis;
stronger makes a ps-fast flip that ngspice can not follow} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 0 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 lab=c_sn}
C {lab_pin.sym} 1040 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1080 30 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 1080 0 0 0 {name=l16 lab=avss}
T {hysteresis near 0.5 v} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=cb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=c_sn}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=avss}
T {hysteresis near 0.5 v} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=cb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=c_sn}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=avss}
T {weak feedback, 0.1 v hysteresis} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 0 0 0 {name=M7 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 30 0 0 {name=l25 lab=cs}
C {lab_pin.sym} 1700 0 0 0 {name=l26 lab=cb}
C {lab_pin.sym} 1740 -30 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 1740 0 0 0 {name=l28 lab=avdd}
T {small, slow input} 1660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 0 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 lab=cs}
C {lab_pin.sym} 1920 0 0 0 {name=l30 lab=cb}
C {lab_pin.sym} 1960 30 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 1960 0 0 0 {name=l32 lab=avss}
T {small, slow input} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=M9 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 0 {name=l33 lab=csb}
C {lab_pin.sym} 2140 0 0 0 {name=l34 lab=cs}
C {lab_pin.sym} 2180 -30 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 2180 0 0 0 {name=l36 lab=avdd}
T {drives two nor inputs} 2100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l37 lab=csb}
C {lab_pin.sym} 2360 0 0 0 {name=l38 lab=cs}
C {lab_pin.sym} 2400 30 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 2400 0 0 0 {name=l40 lab=avss}
T {drives two nor inputs} 2320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=M11 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=csb}
C {lab_pin.sym} 2620 -30 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 2620 0 0 0 {name=l44 lab=avdd}
T {edge 2 ns into 50 f} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 0 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 -30 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 2800 0 0 0 {name=l46 lab=csb}
C {lab_pin.sym} 2840 30 0 0 {name=l47 lab=avss}
C {lab_pin.sym} 2840 0 0 0 {name=l48 lab=avss}
T {edge 2 ns into 50 f} 2760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 220 0 0 {name=M13 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l49 lab=r_sp}
C {lab_pin.sym} 380 220 0 0 {name=l50 lab=rst_n}
C {lab_pin.sym} 420 190 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 420 220 0 0 {name=l52 lab=avdd}
T {hysteresis near 0.5 v} 340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 220 0 0 {name=M14 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=l53 lab=rnb}
C {lab_pin.sym} 600 220 0 0 {name=l54 lab=rst_n}
C {lab_pin.sym} 640 190 0 0 {name=l55 lab=r_sp}
C {lab_pin.sym} 640 220 0 0 {name=l56 lab=avdd}
T {hysteresis near 0.5 v} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 220 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l57 lab=avss}
C {lab_pin.sym} 820 220 0 0 {name=l58 lab=rnb}
C {lab_pin.sym} 860 190 0 0 {name=l59 lab=r_sp}
C {lab_pin.sym} 860 220 0 0 {name=l60 lab=avdd}
T {weak feedback, as in the clk stage} 780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 220 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l61 lab=r_sn}
C {lab_pin.sym} 1040 220 0 0 {name=l62 lab=rst_n}
C {lab_pin.sym} 1080 250 0 0 {name=l63 lab=avss}
C {lab_pin.sym} 1080 220 0 0 {name=l64 lab=avss}
T {hysteresis near 0.5 v} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l65 lab=rnb}
C {lab_pin.sym} 1260 220 0 0 {name=l66 lab=rst_n}
C {lab_pin.sym} 1300 250 0 0 {name=l67 lab=r_sn}
C {lab_pin.sym} 1300 220 0 0 {name=l68 lab=avss}
T {hysteresis near 0.5 v} 1220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=M18 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 1480 220 0 0 {name=l70 lab=rnb}
C {lab_pin.sym} 1520 250 0 0 {name=l71 lab=r_sn}
C {lab_pin.sym} 1520 220 0 0 {name=l72 lab=avss}
T {weak feedback, as in the clk stage} 1440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 220 0 0 {name=M19 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 250 0 0 {name=l73 lab=rr}
C {lab_pin.sym} 1700 220 0 0 {name=l74 lab=rnb}
C {lab_pin.sym} 1740 190 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 1740 220 0 0 {name=l76 lab=avdd}
T {small, slow input} 1660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 220 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 190 0 0 {name=l77 lab=rr}
C {lab_pin.sym} 1920 220 0 0 {name=l78 lab=rnb}
C {lab_pin.sym} 1960 250 0 0 {name=l79 lab=avss}
C {lab_pin.sym} 1960 220 0 0 {name=l80 lab=avss}
T {small, slow input} 1880 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 220 0 0 {name=M21 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=l81 lab=rst}
C {lab_pin.sym} 2140 220 0 0 {name=l82 lab=rr}
C {lab_pin.sym} 2180 190 0 0 {name=l83 lab=avdd}
C {lab_pin.sym} 2180 220 0 0 {name=l84 lab=avdd}
T {static, 0.2 p load} 2100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 220 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 190 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 2360 220 0 0 {name=l86 lab=rr}
C {lab_pin.sym} 2400 250 0 0 {name=l87 lab=avss}
C {lab_pin.sym} 2400 220 0 0 {name=l88 lab=avss}
T {static, 0.2 p load} 2320 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 220 0 0 {name=M23 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 0 {name=l89 lab=rstb}
C {lab_pin.sym} 2580 220 0 0 {name=l90 lab=rnb}
C {lab_pin.sym} 2620 190 0 0 {name=l91 lab=avdd}
C {lab_pin.sym} 2620 220 0 0 {name=l92 lab=avdd}
T {static, 0.2 p load} 2540 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 220 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 190 0 0 {name=l93 lab=rstb}
C {lab_pin.sym} 2800 220 0 0 {name=l94 lab=rnb}
C {lab_pin.sym} 2840 250 0 0 {name=l95 lab=avss}
C {lab_pin.sym} 2840 220 0 0 {name=l96 lab=avss}
T {static, 0.2 p load} 2760 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 440 0 0 {name=M25 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l97 lab=n1_x}
C {lab_pin.sym} 380 440 0 0 {name=l98 lab=csb}
C {lab_pin.sym} 420 410 0 0 {name=l99 lab=avdd}
C {lab_pin.sym} 420 440 0 0 {name=l100 lab=avdd}
T {series pmos, 1 ns edge} 340 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 440 0 0 {name=M26 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l101 lab=n1}
C {lab_pin.sym} 600 440 0 0 {name=l102 lab=f2}
C {lab_pin.sym} 640 410 0 0 {name=l103 lab=n1_x}
C {lab_pin.sym} 640 440 0 0 {name=l104 lab=avdd}
T {series pmos, 1 ns edge} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l105 lab=n1}
C {lab_pin.sym} 820 440 0 0 {name=l106 lab=csb}
C {lab_pin.sym} 860 470 0 0 {name=l107 lab=avss}
C {lab_pin.sym} 860 440 0 0 {name=l108 lab=avss}
T {series pmos, 1 ns edge} 780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 440 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 410 0 0 {name=l109 lab=n1}
C {lab_pin.sym} 1040 440 0 0 {name=l110 lab=f2}
C {lab_pin.sym} 1080 470 0 0 {name=l111 lab=avss}
C {lab_pin.sym} 1080 440 0 0 {name=l112 lab=avss}
T {series pmos, 1 ns edge} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 440 0 0 {name=M29 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l113 lab=x1a}
C {lab_pin.sym} 1260 440 0 0 {name=l114 lab=n1}
C {lab_pin.sym} 1300 410 0 0 {name=l115 lab=avdd}
C {lab_pin.sym} 1300 440 0 0 {name=l116 lab=avdd}
T {fanout 3 to driver} 1220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 440 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l117 lab=x1a}
C {lab_pin.sym} 1480 440 0 0 {name=l118 lab=n1}
C {lab_pin.sym} 1520 470 0 0 {name=l119 lab=avss}
C {lab_pin.sym} 1520 440 0 0 {name=l120 lab=avss}
T {fanout 3 to driver} 1440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 440 0 0 {name=M31 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 470 0 0 {name=l121 lab=x1b}
C {lab_pin.sym} 1700 440 0 0 {name=l122 lab=x1a}
C {lab_pin.sym} 1740 410 0 0 {name=l123 lab=avdd}
C {lab_pin.sym} 1740 440 0 0 {name=l124 lab=avdd}
T {fanout 3 to driver} 1660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 440 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 410 0 0 {name=l125 lab=x1b}
C {lab_pin.sym} 1920 440 0 0 {name=l126 lab=x1a}
C {lab_pin.sym} 1960 470 0 0 {name=l127 lab=avss}
C {lab_pin.sym} 1960 440 0 0 {name=l128 lab=avss}
T {fanout 3 to driver} 1880 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 440 0 0 {name=M33 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 470 0 0 {name=l129 lab=p1}
C {lab_pin.sym} 2140 440 0 0 {name=l130 lab=x1a}
C {lab_pin.sym} 2180 410 0 0 {name=l131 lab=avdd}
C {lab_pin.sym} 2180 440 0 0 {name=l132 lab=avdd}
T {edge 1 ns on switch gates} 2100 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 440 0 0 {name=M34 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 410 0 0 {name=l133 lab=p1}
C {lab_pin.sym} 2360 440 0 0 {name=l134 lab=x1a}
C {lab_pin.sym} 2400 470 0 0 {name=l135 lab=avss}
C {lab_pin.sym} 2400 440 0 0 {name=l136 lab=avss}
T {edge 1 ns on switch gates} 2320 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 440 0 0 {name=M35 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l137 lab=p1b}
C {lab_pin.sym} 2580 440 0 0 {name=l138 lab=x1b}
C {lab_pin.sym} 2620 410 0 0 {name=l139 lab=avdd}
C {lab_pin.sym} 2620 440 0 0 {name=l140 lab=avdd}
T {edge 1 ns on switch gates} 2540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 440 0 0 {name=M36 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 410 0 0 {name=l141 lab=p1b}
C {lab_pin.sym} 2800 440 0 0 {name=l142 lab=x1b}
C {lab_pin.sym} 2840 470 0 0 {name=l143 lab=avss}
C {lab_pin.sym} 2840 440 0 0 {name=l144 lab=avss}
T {edge 1 ns on switch gates} 2760 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 660 0 0 {name=M37 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l145 lab=d1r}
C {lab_pin.sym} 380 660 0 0 {name=l146 lab=x1b}
C {lab_pin.sym} 420 630 0 0 {name=l147 lab=avdd}
C {lab_pin.sym} 420 660 0 0 {name=l148 lab=avdd}
T {drives the rc load} 340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 660 0 0 {name=M38 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l149 lab=d1r}
C {lab_pin.sym} 600 660 0 0 {name=l150 lab=x1b}
C {lab_pin.sym} 640 690 0 0 {name=l151 lab=avss}
C {lab_pin.sym} 640 660 0 0 {name=l152 lab=avss}
T {drives the rc load} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 660 0 0 {name=C1 model=cap_cmim w=9.3e-6 l=9.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 630 0 0 {name=l153 lab=d1a}
C {lab_pin.sym} 840 690 0 0 {name=l154 lab=avss}
T {lag 3 ns at ff_cold} 780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 660 0 0 {name=M39 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 690 0 0 {name=l155 lab=d1b}
C {lab_pin.sym} 1040 660 0 0 {name=l156 lab=d1a}
C {lab_pin.sym} 1080 630 0 0 {name=l157 lab=avdd}
C {lab_pin.sym} 1080 660 0 0 {name=l158 lab=avdd}
T {small, slow input} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 660 0 0 {name=M40 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l159 lab=d1b}
C {lab_pin.sym} 1260 660 0 0 {name=l160 lab=d1a}
C {lab_pin.sym} 1300 690 0 0 {name=l161 lab=avss}
C {lab_pin.sym} 1300 660 0 0 {name=l162 lab=avss}
T {small, slow input} 1220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 660 0 0 {name=M41 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l163 lab=d1c}
C {lab_pin.sym} 1480 660 0 0 {name=l164 lab=d1b}
C {lab_pin.sym} 1520 630 0 0 {name=l165 lab=avdd}
C {lab_pin.sym} 1520 660 0 0 {name=l166 lab=avdd}
T {fanout 3 to driver} 1440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 660 0 0 {name=M42 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 630 0 0 {name=l167 lab=d1c}
C {lab_pin.sym} 1700 660 0 0 {name=l168 lab=d1b}
C {lab_pin.sym} 1740 690 0 0 {name=l169 lab=avss}
C {lab_pin.sym} 1740 660 0 0 {name=l170 lab=avss}
T {fanout 3 to driver} 1660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 660 0 0 {name=M43 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 690 0 0 {name=l171 lab=d1d}
C {lab_pin.sym} 1920 660 0 0 {name=l172 lab=d1c}
C {lab_pin.sym} 1960 630 0 0 {name=l173 lab=avdd}
C {lab_pin.sym} 1960 660 0 0 {name=l174 lab=avdd}
T {fanout 3 to driver} 1880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 660 0 0 {name=M44 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 630 0 0 {name=l175 lab=d1d}
C {lab_pin.sym} 2140 660 0 0 {name=l176 lab=d1c}
C {lab_pin.sym} 2180 690 0 0 {name=l177 lab=avss}
C {lab_pin.sym} 2180 660 0 0 {name=l178 lab=avss}
T {fanout 3 to driver} 2100 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 660 0 0 {name=M45 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 690 0 0 {name=l179 lab=p1d}
C {lab_pin.sym} 2360 660 0 0 {name=l180 lab=d1c}
C {lab_pin.sym} 2400 630 0 0 {name=l181 lab=avdd}
C {lab_pin.sym} 2400 660 0 0 {name=l182 lab=avdd}
T {edge 1 ns on switch gates} 2320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 660 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 630 0 0 {name=l183 lab=p1d}
C {lab_pin.sym} 2580 660 0 0 {name=l184 lab=d1c}
C {lab_pin.sym} 2620 690 0 0 {name=l185 lab=avss}
C {lab_pin.sym} 2620 660 0 0 {name=l186 lab=avss}
T {edge 1 ns on switch gates} 2540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 660 0 0 {name=M47 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 690 0 0 {name=l187 lab=p1db}
C {lab_pin.sym} 2800 660 0 0 {name=l188 lab=d1d}
C {lab_pin.sym} 2840 630 0 0 {name=l189 lab=avdd}
C {lab_pin.sym} 2840 660 0 0 {name=l190 lab=avdd}
T {edge 1 ns on switch gates} 2760 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 880 0 0 {name=M48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l191 lab=p1db}
C {lab_pin.sym} 380 880 0 0 {name=l192 lab=d1d}
C {lab_pin.sym} 420 910 0 0 {name=l193 lab=avss}
C {lab_pin.sym} 420 880 0 0 {name=l194 lab=avss}
T {edge 1 ns on switch gates} 340 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 880 0 0 {name=M49 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 0 {name=l195 lab=e1r}
C {lab_pin.sym} 600 880 0 0 {name=l196 lab=p1d}
C {lab_pin.sym} 640 850 0 0 {name=l197 lab=avdd}
C {lab_pin.sym} 640 880 0 0 {name=l198 lab=avdd}
T {drives the rc load} 560 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 880 0 0 {name=M50 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l199 lab=e1r}
C {lab_pin.sym} 820 880 0 0 {name=l200 lab=p1d}
C {lab_pin.sym} 860 910 0 0 {name=l201 lab=avss}
C {lab_pin.sym} 860 880 0 0 {name=l202 lab=avss}
T {drives the rc load} 780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 880 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l203 lab=e1}
C {lab_pin.sym} 1060 910 0 0 {name=l204 lab=avss}
T {gap 5 ns at ff_cold} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 880 0 0 {name=M51 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 910 0 0 {name=l205 lab=f1}
C {lab_pin.sym} 1260 880 0 0 {name=l206 lab=e1}
C {lab_pin.sym} 1300 850 0 0 {name=l207 lab=avdd}
C {lab_pin.sym} 1300 880 0 0 {name=l208 lab=avdd}
T {small, slow input} 1220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 880 0 0 {name=M52 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l209 lab=f1}
C {lab_pin.sym} 1480 880 0 0 {name=l210 lab=e1}
C {lab_pin.sym} 1520 910 0 0 {name=l211 lab=avss}
C {lab_pin.sym} 1520 880 0 0 {name=l212 lab=avss}
T {small, slow input} 1440 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 880 0 0 {name=M53 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 910 0 0 {name=l213 lab=n2_x}
C {lab_pin.sym} 1700 880 0 0 {name=l214 lab=cs}
C {lab_pin.sym} 1740 850 0 0 {name=l215 lab=avdd}
C {lab_pin.sym} 1740 880 0 0 {name=l216 lab=avdd}
T {series pmos, 1 ns edge} 1660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 880 0 0 {name=M54 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 910 0 0 {name=l217 lab=n2}
C {lab_pin.sym} 1920 880 0 0 {name=l218 lab=f1}
C {lab_pin.sym} 1960 850 0 0 {name=l219 lab=n2_x}
C {lab_pin.sym} 1960 880 0 0 {name=l220 lab=avdd}
T {series pmos, 1 ns edge} 1880 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 880 0 0 {name=M55 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 850 0 0 {name=l221 lab=n2}
C {lab_pin.sym} 2140 880 0 0 {name=l222 lab=cs}
C {lab_pin.sym} 2180 910 0 0 {name=l223 lab=avss}
C {lab_pin.sym} 2180 880 0 0 {name=l224 lab=avss}
T {series pmos, 1 ns edge} 2100 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 880 0 0 {name=M56 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 850 0 0 {name=l225 lab=n2}
C {lab_pin.sym} 2360 880 0 0 {name=l226 lab=f1}
C {lab_pin.sym} 2400 910 0 0 {name=l227 lab=avss}
C {lab_pin.sym} 2400 880 0 0 {name=l228 lab=avss}
T {series pmos, 1 ns edge} 2320 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 880 0 0 {name=M57 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 910 0 0 {name=l229 lab=x2a}
C {lab_pin.sym} 2580 880 0 0 {name=l230 lab=n2}
C {lab_pin.sym} 2620 850 0 0 {name=l231 lab=avdd}
C {lab_pin.sym} 2620 880 0 0 {name=l232 lab=avdd}
T {fanout 3 to driver} 2540 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 880 0 0 {name=M58 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 850 0 0 {name=l233 lab=x2a}
C {lab_pin.sym} 2800 880 0 0 {name=l234 lab=n2}
C {lab_pin.sym} 2840 910 0 0 {name=l235 lab=avss}
C {lab_pin.sym} 2840 880 0 0 {name=l236 lab=avss}
T {fanout 3 to driver} 2760 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1100 0 0 {name=M59 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 0 {name=l237 lab=x2b}
C {lab_pin.sym} 380 1100 0 0 {name=l238 lab=x2a}
C {lab_pin.sym} 420 1070 0 0 {name=l239 lab=avdd}
C {lab_pin.sym} 420 1100 0 0 {name=l240 lab=avdd}
T {fanout 3 to driver} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1100 0 0 {name=M60 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l241 lab=x2b}
C {lab_pin.sym} 600 1100 0 0 {name=l242 lab=x2a}
C {lab_pin.sym} 640 1130 0 0 {name=l243 lab=avss}
C {lab_pin.sym} 640 1100 0 0 {name=l244 lab=avss}
T {fanout 3 to driver} 560 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1100 0 0 {name=M61 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l245 lab=p2}
C {lab_pin.sym} 820 1100 0 0 {name=l246 lab=x2a}
C {lab_pin.sym} 860 1070 0 0 {name=l247 lab=avdd}
C {lab_pin.sym} 860 1100 0 0 {name=l248 lab=avdd}
T {edge 1 ns on switch gates} 780 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1100 0 0 {name=M62 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 0 {name=l249 lab=p2}
C {lab_pin.sym} 1040 1100 0 0 {name=l250 lab=x2a}
C {lab_pin.sym} 1080 1130 0 0 {name=l251 lab=avss}
C {lab_pin.sym} 1080 1100 0 0 {name=l252 lab=avss}
T {edge 1 ns on switch gates} 1000 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1100 0 0 {name=M63 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1130 0 0 {name=l253 lab=p2b}
C {lab_pin.sym} 1260 1100 0 0 {name=l254 lab=x2b}
C {lab_pin.sym} 1300 1070 0 0 {name=l255 lab=avdd}
C {lab_pin.sym} 1300 1100 0 0 {name=l256 lab=avdd}
T {edge 1 ns on switch gates} 1220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=M64 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l257 lab=p2b}
C {lab_pin.sym} 1480 1100 0 0 {name=l258 lab=x2b}
C {lab_pin.sym} 1520 1130 0 0 {name=l259 lab=avss}
C {lab_pin.sym} 1520 1100 0 0 {name=l260 lab=avss}
T {edge 1 ns on switch gates} 1440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 1100 0 0 {name=M65 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 1130 0 0 {name=l261 lab=d2r}
C {lab_pin.sym} 1700 1100 0 0 {name=l262 lab=x2b}
C {lab_pin.sym} 1740 1070 0 0 {name=l263 lab=avdd}
C {lab_pin.sym} 1740 1100 0 0 {name=l264 lab=avdd}
T {drives the rc load} 1660 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 1100 0 0 {name=M66 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 1070 0 0 {name=l265 lab=d2r}
C {lab_pin.sym} 1920 1100 0 0 {name=l266 lab=x2b}
C {lab_pin.sym} 1960 1130 0 0 {name=l267 lab=avss}
C {lab_pin.sym} 1960 1100 0 0 {name=l268 lab=avss}
T {drives the rc load} 1880 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 1100 0 0 {name=C3 model=cap_cmim w=9.3e-6 l=9.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1070 0 0 {name=l269 lab=d2a}
C {lab_pin.sym} 2160 1130 0 0 {name=l270 lab=avss}
T {lag 3 ns at ff_cold} 2100 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 1100 0 0 {name=M67 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1130 0 0 {name=l271 lab=d2b}
C {lab_pin.sym} 2360 1100 0 0 {name=l272 lab=d2a}
C {lab_pin.sym} 2400 1070 0 0 {name=l273 lab=avdd}
C {lab_pin.sym} 2400 1100 0 0 {name=l274 lab=avdd}
T {small, slow input} 2320 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1100 0 0 {name=M68 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=l275 lab=d2b}
C {lab_pin.sym} 2580 1100 0 0 {name=l276 lab=d2a}
C {lab_pin.sym} 2620 1130 0 0 {name=l277 lab=avss}
C {lab_pin.sym} 2620 1100 0 0 {name=l278 lab=avss}
T {small, slow input} 2540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 1100 0 0 {name=M69 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 1130 0 0 {name=l279 lab=d2c}
C {lab_pin.sym} 2800 1100 0 0 {name=l280 lab=d2b}
C {lab_pin.sym} 2840 1070 0 0 {name=l281 lab=avdd}
C {lab_pin.sym} 2840 1100 0 0 {name=l282 lab=avdd}
T {fanout 4 to driver} 2760 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1320 0 0 {name=M70 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l283 lab=d2c}
C {lab_pin.sym} 380 1320 0 0 {name=l284 lab=d2b}
C {lab_pin.sym} 420 1350 0 0 {name=l285 lab=avss}
C {lab_pin.sym} 420 1320 0 0 {name=l286 lab=avss}
T {fanout 4 to driver} 340 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1320 0 0 {name=M71 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1350 0 0 {name=l287 lab=d2d}
C {lab_pin.sym} 600 1320 0 0 {name=l288 lab=d2c}
C {lab_pin.sym} 640 1290 0 0 {name=l289 lab=avdd}
C {lab_pin.sym} 640 1320 0 0 {name=l290 lab=avdd}
T {fanout 4 to driver} 560 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1320 0 0 {name=M72 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l291 lab=d2d}
C {lab_pin.sym} 820 1320 0 0 {name=l292 lab=d2c}
C {lab_pin.sym} 860 1350 0 0 {name=l293 lab=avss}
C {lab_pin.sym} 860 1320 0 0 {name=l294 lab=avss}
T {fanout 4 to driver} 780 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1320 0 0 {name=M73 l=0.45u w=1.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1350 0 0 {name=l295 lab=p2d}
C {lab_pin.sym} 1040 1320 0 0 {name=l296 lab=d2c}
C {lab_pin.sym} 1080 1290 0 0 {name=l297 lab=avdd}
C {lab_pin.sym} 1080 1320 0 0 {name=l298 lab=avdd}
T {edge 1 ns on its load} 1000 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1320 0 0 {name=M74 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 0 {name=l299 lab=p2d}
C {lab_pin.sym} 1260 1320 0 0 {name=l300 lab=d2c}
C {lab_pin.sym} 1300 1350 0 0 {name=l301 lab=avss}
C {lab_pin.sym} 1300 1320 0 0 {name=l302 lab=avss}
T {edge 1 ns on its load} 1220 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1320 0 0 {name=M75 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 0 {name=l303 lab=p2db}
C {lab_pin.sym} 1480 1320 0 0 {name=l304 lab=d2d}
C {lab_pin.sym} 1520 1290 0 0 {name=l305 lab=avdd}
C {lab_pin.sym} 1520 1320 0 0 {name=l306 lab=avdd}
T {edge 1 ns on its load} 1440 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1320 0 0 {name=M76 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1290 0 0 {name=l307 lab=p2db}
C {lab_pin.sym} 1700 1320 0 0 {name=l308 lab=d2d}
C {lab_pin.sym} 1740 1350 0 0 {name=l309 lab=avss}
C {lab_pin.sym} 1740 1320 0 0 {name=l310 lab=avss}
T {edge 1 ns on its load} 1660 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 1320 0 0 {name=M77 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 1350 0 0 {name=l311 lab=e2r}
C {lab_pin.sym} 1920 1320 0 0 {name=l312 lab=p2d}
C {lab_pin.sym} 1960 1290 0 0 {name=l313 lab=avdd}
C {lab_pin.sym} 1960 1320 0 0 {name=l314 lab=avdd}
T {drives the rc load} 1880 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1320 0 0 {name=M78 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1290 0 0 {name=l315 lab=e2r}
C {lab_pin.sym} 2140 1320 0 0 {name=l316 lab=p2d}
C {lab_pin.sym} 2180 1350 0 0 {name=l317 lab=avss}
C {lab_pin.sym} 2180 1320 0 0 {name=l318 lab=avss}
T {drives the rc load} 2100 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 1320 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2380 1290 0 0 {name=l319 lab=e2}
C {lab_pin.sym} 2380 1350 0 0 {name=l320 lab=avss}
T {gap 5 ns at ff_cold} 2320 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1320 0 0 {name=M79 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1350 0 0 {name=l321 lab=f2}
C {lab_pin.sym} 2580 1320 0 0 {name=l322 lab=e2}
C {lab_pin.sym} 2620 1290 0 0 {name=l323 lab=avdd}
C {lab_pin.sym} 2620 1320 0 0 {name=l324 lab=avdd}
T {small, slow input} 2540 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 1320 0 0 {name=M80 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 1290 0 0 {name=l325 lab=f2}
C {lab_pin.sym} 2800 1320 0 0 {name=l326 lab=e2}
C {lab_pin.sym} 2840 1350 0 0 {name=l327 lab=avss}
C {lab_pin.sym} 2840 1320 0 0 {name=l328 lab=avss}
T {small, slow input} 2760 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=R1 w=0.5e-6 l=76e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 0 {name=lr1 lab=d1r}
C {lab_pin.sym} 400 1630 0 0 {name=lr2 lab=d1a}
T {lag rc, poly keeps the corner spread low} 430 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=R2 w=0.5e-6 l=76e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 0 {name=lr3 lab=e1r}
C {lab_pin.sym} 800 1630 0 0 {name=lr4 lab=e1}
T {gap rc, poly keeps the corner spread low} 830 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=R3 w=0.5e-6 l=76e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=lr5 lab=d2r}
C {lab_pin.sym} 1200 1630 0 0 {name=lr6 lab=d2a}
T {lag rc, poly keeps the corner spread low} 1230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=R4 w=0.5e-6 l=76e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=lr7 lab=e2r}
C {lab_pin.sym} 1600 1630 0 0 {name=lr8 lab=e2}
T {gap rc, poly keeps the corner spread low} 1630 1640 0 0 0.2 0.2 {}
