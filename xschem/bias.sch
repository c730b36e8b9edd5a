v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -960 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -920 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -880 0 0 {name=p3 lab=vbcp}
C {opin.sym} -400 -840 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -800 0 0 {name=p5 lab=vbcn}
C {iopin.sym} -400 -760 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 -720 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {10u reference} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=avss}
T {10u to the pmos reference} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vbcp}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=avss}
T {5u for vbcp} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l13 lab=psrc}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=avdd}
T {unit of tails and sources} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=M5 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 240 220 0 0 {name=l18 lab=vbcp}
C {lab_pin.sym} 280 190 0 0 {name=l19 lab=psrc}
C {lab_pin.sym} 280 220 0 0 {name=l20 lab=avdd}
T {density of the ota1 cascode} 290 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=M6 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l21 lab=vbcp}
C {lab_pin.sym} 500 220 0 0 {name=l22 lab=vbcp}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=avdd}
T {ota1 m4 0.12 v over vdsat at 7u, ss_cold} 550 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M7 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -20 440 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 410 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=avdd}
T {10u to the nmos reference} 30 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l29 lab=vbcn}
C {lab_pin.sym} 240 440 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 280 410 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 280 440 0 0 {name=l32 lab=avdd}
T {5u for vbcn} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=M9 l=1u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} -20 660 0 0 {name=l34 lab=vbcn}
C {lab_pin.sym} 20 690 0 0 {name=l35 lab=nsrc}
C {lab_pin.sym} 20 660 0 0 {name=l36 lab=avss}
T {density of the ota1 cascode} 30 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=M10 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l37 lab=nsrc}
C {lab_pin.sym} 240 660 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 280 690 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 280 660 0 0 {name=l40 lab=avss}
T {unit of the folding sources} 290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=M11 l=4u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l41 lab=vbcn}
C {lab_pin.sym} 500 660 0 0 {name=l42 lab=vbcn}
C {lab_pin.sym} 540 690 0 0 {name=l43 lab=avss}
C {lab_pin.sym} 540 660 0 0 {name=l44 lab=avss}
T {fold 0.1 v over vdsat at 7u, ss_cold} 550 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
T {wire estimate} 30 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 850 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 0 910 0 0 {name=l46 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 260 880 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
T {wire estimate} 290 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 850 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 260 910 0 0 {name=l48 lab=avss}
