v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=vinp}
C {ipin.sym} -600 -1140 0 0 {name=p2 lab=vinn}
C {ipin.sym} -600 -1080 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -600 -1020 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -600 -960 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -900 0 0 {name=p6 lab=sump}
C {iopin.sym} -600 -840 0 0 {name=p7 lab=summ}
C {iopin.sym} -600 -780 0 0 {name=p8 lab=outp}
C {iopin.sym} -600 -720 0 0 {name=p9 lab=outn}
C {ipin.sym} -600 -660 0 0 {name=p10 lab=p1}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=p1b}
C {ipin.sym} -600 -540 0 0 {name=p12 lab=p1d}
C {ipin.sym} -600 -480 0 0 {name=p13 lab=p1db}
C {ipin.sym} -600 -420 0 0 {name=p14 lab=p2}
C {ipin.sym} -600 -360 0 0 {name=p15 lab=p2b}
C {ipin.sym} -600 -300 0 0 {name=p16 lab=dacp}
C {ipin.sym} -600 -240 0 0 {name=p17 lab=dacpb}
C {ipin.sym} -600 -180 0 0 {name=p18 lab=dacn}
C {ipin.sym} -600 -120 0 0 {name=p19 lab=dacnb}
C {ipin.sym} -600 -60 0 0 {name=p20 lab=rst}
C {ipin.sym} -600 0 0 0 {name=p21 lab=rstb}
C {iopin.sym} -600 60 0 0 {name=p22 lab=avdd}
C {iopin.sym} -600 120 0 0 {name=p23 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -800 0 0 {name=M1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 180 -800 0 0 {name=l2 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 220 -770 0 0 {name=l3 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 220 -800 0 0 {name=l4 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l5 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 220 -570 0 0 {name=l7 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 220 -600 0 0 {name=l8 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -800 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l9 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 580 -800 0 0 {name=l10 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 620 -770 0 0 {name=l11 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 620 -800 0 0 {name=l12 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 660 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=M4 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l13 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=dacpb}
C {lab_pin.sym} 620 -570 0 0 {name=l15 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 620 -600 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -800 0 0 {name=M5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 0 {name=l17 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 980 -800 0 0 {name=l18 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 1020 -770 0 0 {name=l19 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 1020 -800 0 0 {name=l20 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 1060 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=M6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l21 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 980 -600 0 0 {name=l22 sig_type=std_logic lab=dacnb}
C {lab_pin.sym} 1020 -570 0 0 {name=l23 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 1020 -600 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 1060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -800 0 0 {name=M7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 -800 0 0 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 -770 0 0 {name=l27 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1420 -800 0 0 {name=l28 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 1460 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=M8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 -600 0 0 {name=l30 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1420 -570 0 0 {name=l31 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1420 -600 0 0 {name=l32 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 1460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -800 0 0 {name=M9 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 0 {name=l33 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1780 -800 0 0 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 -770 0 0 {name=l35 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1820 -800 0 0 {name=l36 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 1860 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=M10 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l37 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1780 -600 0 0 {name=l38 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1820 -570 0 0 {name=l39 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1820 -600 0 0 {name=l40 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 1860 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -800 0 0 {name=M11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 0 {name=l41 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2180 -800 0 0 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2220 -770 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 -800 0 0 {name=l44 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 2260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=M12 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l45 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2180 -600 0 0 {name=l46 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2220 -570 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 -600 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 2260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l49 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 200 -270 0 0 {name=l50 sig_type=std_logic lab=bottom_p}
T {cs 0.5 pf unit} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -50 0 0 {name=C2 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l51 sig_type=std_logic lab=sump}
C {lab_pin.sym} 200 -20 0 0 {name=l52 sig_type=std_logic lab=outp}
T {ci 2 units, cs/ci 1/2} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -50 0 0 {name=C3 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l53 sig_type=std_logic lab=sump}
C {lab_pin.sym} 400 -20 0 0 {name=l54 sig_type=std_logic lab=outp}
T {ci 2 units, cs/ci 1/2} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 200 170 0 0 {name=l55 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 200 230 0 0 {name=l56 sig_type=std_logic lab=avss}
T {mim bottom plate 20f/pf} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 400 170 0 0 {name=l57 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 400 230 0 0 {name=l58 sig_type=std_logic lab=avss}
T {top plate routing} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 170 0 0 {name=l59 sig_type=std_logic lab=sump}
C {lab_pin.sym} 600 230 0 0 {name=l60 sig_type=std_logic lab=avss}
T {summing node routing} 630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 170 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 230 0 0 {name=l62 sig_type=std_logic lab=avss}
T {mim bottom plate 20f/pf} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M13 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l63 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 180 600 0 0 {name=l64 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 220 630 0 0 {name=l65 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 220 600 0 0 {name=l66 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=M14 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l67 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 180 800 0 0 {name=l68 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 220 830 0 0 {name=l69 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 220 800 0 0 {name=l70 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M15 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l71 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 580 600 0 0 {name=l72 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 620 630 0 0 {name=l73 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 620 600 0 0 {name=l74 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M16 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l75 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 580 800 0 0 {name=l76 sig_type=std_logic lab=dacpb}
C {lab_pin.sym} 620 830 0 0 {name=l77 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 620 800 0 0 {name=l78 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M17 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l79 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 980 600 0 0 {name=l80 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 1020 630 0 0 {name=l81 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 1020 600 0 0 {name=l82 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M18 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l83 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 980 800 0 0 {name=l84 sig_type=std_logic lab=dacnb}
C {lab_pin.sym} 1020 830 0 0 {name=l85 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 1020 800 0 0 {name=l86 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=M19 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 600 0 0 {name=l88 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 630 0 0 {name=l89 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1420 600 0 0 {name=l90 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=M20 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 800 0 0 {name=l92 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1420 830 0 0 {name=l93 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1420 800 0 0 {name=l94 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=M21 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l95 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1780 600 0 0 {name=l96 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 630 0 0 {name=l97 sig_type=std_logic lab=summ}
C {lab_pin.sym} 1820 600 0 0 {name=l98 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 1860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=M22 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l99 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1780 800 0 0 {name=l100 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1820 830 0 0 {name=l101 sig_type=std_logic lab=summ}
C {lab_pin.sym} 1820 800 0 0 {name=l102 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 1860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=M23 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l103 sig_type=std_logic lab=summ}
C {lab_pin.sym} 2180 600 0 0 {name=l104 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2220 630 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 600 0 0 {name=l106 sig_type=std_logic lab=avss}
T {ron 1.45 kohm at ss_hot} 2260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 800 0 0 {name=M24 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l107 sig_type=std_logic lab=summ}
C {lab_pin.sym} 2180 800 0 0 {name=l108 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2220 830 0 0 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 800 0 0 {name=l110 sig_type=std_logic lab=avdd}
T {wp 3.3 wn, nmos off near 2 v} 2260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=C4 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l111 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 200 1130 0 0 {name=l112 sig_type=std_logic lab=bottom_n}
T {cs 0.5 pf unit} 230 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1350 0 0 {name=C5 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1320 0 0 {name=l113 sig_type=std_logic lab=summ}
C {lab_pin.sym} 200 1380 0 0 {name=l114 sig_type=std_logic lab=outn}
T {ci 2 units, cs/ci 1/2} 230 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1350 0 0 {name=C6 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1320 0 0 {name=l115 sig_type=std_logic lab=summ}
C {lab_pin.sym} 400 1380 0 0 {name=l116 sig_type=std_logic lab=outn}
T {ci 2 units, cs/ci 1/2} 430 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 200 1570 0 0 {name=l117 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 200 1630 0 0 {name=l118 sig_type=std_logic lab=avss}
T {mim bottom plate 20f/pf} 230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1600 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 400 1570 0 0 {name=l119 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 400 1630 0 0 {name=l120 sig_type=std_logic lab=avss}
T {top plate routing} 430 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=Cw7 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 1570 0 0 {name=l121 sig_type=std_logic lab=summ}
C {lab_pin.sym} 600 1630 0 0 {name=l122 sig_type=std_logic lab=avss}
T {summing node routing} 630 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 1570 0 0 {name=l123 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 1630 0 0 {name=l124 sig_type=std_logic lab=avss}
T {mim bottom plate 20f/pf} 830 1640 0 0 0.2 0.2 {}
