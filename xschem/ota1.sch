v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -960 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -920 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -880 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -840 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -800 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -760 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -720 0 0 {name=p7 lab=vbcp}
C {ipin.sym} -400 -680 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=vbcn}
C {ipin.sym} -400 -600 0 0 {name=p10 lab=p1}
C {ipin.sym} -400 -560 0 0 {name=p11 lab=p1b}
C {ipin.sym} -400 -520 0 0 {name=p12 lab=p2}
C {ipin.sym} -400 -480 0 0 {name=p13 lab=p2b}
C {iopin.sym} -400 -440 0 0 {name=p14 lab=avdd}
C {iopin.sym} -400 -400 0 0 {name=p15 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=220u ng=22 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {tail 120u, 11 bias units} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=1.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=foldn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=tail}
T {gm 545u at ss_hot, l 1.5u for offset} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=1.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=foldp}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=tail}
T {gm 545u at ss_hot, l 1.5u for offset} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M4 l=2u w=252u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l13 lab=srcp}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=avdd}
T {58u, vds 0.35 v, l 2u for offset} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=M5 l=2u w=252u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l17 lab=srcn}
C {lab_pin.sym} 240 220 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 280 190 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 280 220 0 0 {name=l20 lab=avdd}
T {58u, vds 0.35 v, l 2u for offset} 290 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=M6 l=0.5u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 500 220 0 0 {name=l22 lab=vbcp}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=srcp}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=avdd}
T {vdsat 0.18 v at 13u, ss_hot} 550 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=M7 l=0.5u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 760 220 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 800 190 0 0 {name=l27 lab=srcn}
C {lab_pin.sym} 800 220 0 0 {name=l28 lab=avdd}
T {vdsat 0.18 v at 13u, ss_hot} 810 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M8 l=1u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l29 lab=outp}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=vbcn}
C {lab_pin.sym} 20 470 0 0 {name=l31 lab=foldp}
C {lab_pin.sym} 20 440 0 0 {name=l32 lab=avss}
T {vdsat 0.18 v at 13u, ss_hot} 30 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=M9 l=1u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 240 440 0 0 {name=l34 lab=vbcn}
C {lab_pin.sym} 280 470 0 0 {name=l35 lab=foldn}
C {lab_pin.sym} 280 440 0 0 {name=l36 lab=avss}
T {vdsat 0.18 v at 13u, ss_hot} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=M10 l=2.8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=foldp}
C {lab_pin.sym} -20 660 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 20 690 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 20 660 0 0 {name=l40 lab=avss}
T {60u, l 2.8u for gain and offset} 30 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=M11 l=2.8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l41 lab=foldn}
C {lab_pin.sym} 240 660 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 280 690 0 0 {name=l43 lab=avss}
C {lab_pin.sym} 280 660 0 0 {name=l44 lab=avss}
T {60u, l 2.8u for gain and offset} 290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=M12 l=2.8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l45 lab=foldp}
C {lab_pin.sym} 500 660 0 0 {name=l46 lab=cmc}
C {lab_pin.sym} 540 690 0 0 {name=l47 lab=avss}
C {lab_pin.sym} 540 660 0 0 {name=l48 lab=avss}
T {cmfb share, out cm near vcm, l 2.8u for offset} 550 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=M13 l=2.8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l49 lab=foldn}
C {lab_pin.sym} 760 660 0 0 {name=l50 lab=cmc}
C {lab_pin.sym} 800 690 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 800 660 0 0 {name=l52 lab=avss}
T {cmfb share, out cm near vcm, l 2.8u for offset} 810 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C1 model=cap_cmim w=16.330u l=16.330u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l53 lab=cmc}
C {lab_pin.sym} 0 910 0 0 {name=l54 lab=outp}
T {cc 0.4p} 30 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=C2 model=cap_cmim w=16.330u l=16.330u m=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l55 lab=cmc}
C {lab_pin.sym} 260 910 0 0 {name=l56 lab=outn}
T {cc 0.4p} 290 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=C3 model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l57 lab=reftp}
C {lab_pin.sym} 520 910 0 0 {name=l58 lab=refbp}
T {refresh 0.1p} 550 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=C4 model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l59 lab=reftn}
C {lab_pin.sym} 780 910 0 0 {name=l60 lab=refbn}
T {refresh 0.1p} 810 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l61 lab=refbp}
C {lab_pin.sym} -20 1100 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 20 1130 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 20 1100 0 0 {name=l64 lab=avss}
T {small, 0.1p refresh} 30 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1100 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l65 lab=refbp}
C {lab_pin.sym} 240 1100 0 0 {name=l66 lab=p1b}
C {lab_pin.sym} 280 1070 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 280 1100 0 0 {name=l68 lab=avdd}
T {small, 0.1p refresh} 290 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l69 lab=reftp}
C {lab_pin.sym} 500 1100 0 0 {name=l70 lab=p1}
C {lab_pin.sym} 540 1130 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 540 1100 0 0 {name=l72 lab=avss}
T {small, 0.1p refresh} 550 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1100 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l73 lab=reftp}
C {lab_pin.sym} 760 1100 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} 800 1070 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 800 1100 0 0 {name=l76 lab=avdd}
T {small, 0.1p refresh} 810 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1100 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l77 lab=refbp}
C {lab_pin.sym} 1020 1100 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 1060 1130 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1060 1100 0 0 {name=l80 lab=avss}
T {small, 0.1p refresh} 1070 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1100 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 0 {name=l81 lab=refbp}
C {lab_pin.sym} 1280 1100 0 0 {name=l82 lab=p2b}
C {lab_pin.sym} 1320 1070 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 1320 1100 0 0 {name=l84 lab=avdd}
T {small, 0.1p refresh} 1330 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l85 lab=reftp}
C {lab_pin.sym} 1540 1100 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 1580 1130 0 0 {name=l87 lab=cmc}
C {lab_pin.sym} 1580 1100 0 0 {name=l88 lab=avss}
T {small, 0.1p refresh} 1590 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1100 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1130 0 0 {name=l89 lab=reftp}
C {lab_pin.sym} 1800 1100 0 0 {name=l90 lab=p2b}
C {lab_pin.sym} 1840 1070 0 0 {name=l91 lab=cmc}
C {lab_pin.sym} 1840 1100 0 0 {name=l92 lab=avdd}
T {small, 0.1p refresh} 1850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l93 lab=refbn}
C {lab_pin.sym} -20 1320 0 0 {name=l94 lab=p1}
C {lab_pin.sym} 20 1350 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 20 1320 0 0 {name=l96 lab=avss}
T {small, 0.1p refresh} 30 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1320 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1350 0 0 {name=l97 lab=refbn}
C {lab_pin.sym} 240 1320 0 0 {name=l98 lab=p1b}
C {lab_pin.sym} 280 1290 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} 280 1320 0 0 {name=l100 lab=avdd}
T {small, 0.1p refresh} 290 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l101 lab=reftn}
C {lab_pin.sym} 500 1320 0 0 {name=l102 lab=p1}
C {lab_pin.sym} 540 1350 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 540 1320 0 0 {name=l104 lab=avss}
T {small, 0.1p refresh} 550 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1320 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1350 0 0 {name=l105 lab=reftn}
C {lab_pin.sym} 760 1320 0 0 {name=l106 lab=p1b}
C {lab_pin.sym} 800 1290 0 0 {name=l107 lab=vbn}
C {lab_pin.sym} 800 1320 0 0 {name=l108 lab=avdd}
T {small, 0.1p refresh} 810 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1320 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l109 lab=refbn}
C {lab_pin.sym} 1020 1320 0 0 {name=l110 lab=p2}
C {lab_pin.sym} 1060 1350 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 1060 1320 0 0 {name=l112 lab=avss}
T {small, 0.1p refresh} 1070 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1320 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l113 lab=refbn}
C {lab_pin.sym} 1280 1320 0 0 {name=l114 lab=p2b}
C {lab_pin.sym} 1320 1290 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 1320 1320 0 0 {name=l116 lab=avdd}
T {small, 0.1p refresh} 1330 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1320 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l117 lab=reftn}
C {lab_pin.sym} 1540 1320 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 1580 1350 0 0 {name=l119 lab=cmc}
C {lab_pin.sym} 1580 1320 0 0 {name=l120 lab=avss}
T {small, 0.1p refresh} 1590 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1320 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1350 0 0 {name=l121 lab=reftn}
C {lab_pin.sym} 1800 1320 0 0 {name=l122 lab=p2b}
C {lab_pin.sym} 1840 1290 0 0 {name=l123 lab=cmc}
C {lab_pin.sym} 1840 1320 0 0 {name=l124 lab=avdd}
T {small, 0.1p refresh} 1850 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
T {wire estimate} 30 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1730 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 0 1790 0 0 {name=l126 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 260 1760 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
T {wire estimate} 290 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1730 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 260 1790 0 0 {name=l128 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 520 1760 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
T {wire estimate} 550 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1730 0 0 {name=l129 lab=foldp}
C {lab_pin.sym} 520 1790 0 0 {name=l130 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 780 1760 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
T {wire estimate} 810 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1730 0 0 {name=l131 lab=foldn}
C {lab_pin.sym} 780 1790 0 0 {name=l132 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1040 1760 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
T {wire estimate} 1070 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1730 0 0 {name=l133 lab=tail}
C {lab_pin.sym} 1040 1790 0 0 {name=l134 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1300 1760 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
T {wire estimate} 1330 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1730 0 0 {name=l135 lab=cmc}
C {lab_pin.sym} 1300 1790 0 0 {name=l136 lab=avss}
