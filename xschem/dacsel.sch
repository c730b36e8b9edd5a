v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=y}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=p2d}
C {opin.sym} -600 -320 0 0 {name=p3 lab=dacp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=dacpb}
C {opin.sym} -600 -240 0 0 {name=p5 lab=dacn}
C {opin.sym} -600 -200 0 0 {name=p6 lab=dacnb}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=avdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avdd}
T {minimum, drives one nand} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=avss}
T {minimum, drives one nand} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=selp_b}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=avdd}
T {fanout 3} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 720 30 0 0 {name=l15 sig_type=std_logic lab=selp_b}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {fanout 3} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=selp_b}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=selp_mid}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=avss}
T {series pair, fanout 3} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l21 sig_type=std_logic lab=selp_mid}
C {lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 430 0 0 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 400 0 0 {name=l24 sig_type=std_logic lab=avss}
T {series pair, fanout 3} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M7 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1080 0 0 0 {name=l26 sig_type=std_logic lab=selp_b}
C {lab_pin.sym} 1120 30 0 0 {name=l27 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 1120 0 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {edge 1 ns on 26u nmos gates} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M8 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l29 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 1080 200 0 0 {name=l30 sig_type=std_logic lab=selp_b}
C {lab_pin.sym} 1120 230 0 0 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1120 200 0 0 {name=l32 sig_type=std_logic lab=avss}
T {edge 1 ns on 26u nmos gates} 1160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M9 l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1480 0 0 0 {name=l34 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 1520 30 0 0 {name=l35 sig_type=std_logic lab=dacpb}
C {lab_pin.sym} 1520 0 0 0 {name=l36 sig_type=std_logic lab=avdd}
T {edge 1 ns on 92u pmos gates} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M10 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l37 sig_type=std_logic lab=dacpb}
C {lab_pin.sym} 1480 200 0 0 {name=l38 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 1520 230 0 0 {name=l39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1520 200 0 0 {name=l40 sig_type=std_logic lab=avss}
T {edge 1 ns on 92u pmos gates} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 800 0 0 {name=l42 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 420 830 0 0 {name=l43 sig_type=std_logic lab=seln_b}
C {lab_pin.sym} 420 800 0 0 {name=l44 sig_type=std_logic lab=avdd}
T {fanout 3} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 800 0 0 {name=l46 sig_type=std_logic lab=yb}
C {lab_pin.sym} 720 830 0 0 {name=l47 sig_type=std_logic lab=seln_b}
C {lab_pin.sym} 720 800 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {fanout 3} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l49 sig_type=std_logic lab=seln_b}
C {lab_pin.sym} 380 1000 0 0 {name=l50 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 420 1030 0 0 {name=l51 sig_type=std_logic lab=seln_mid}
C {lab_pin.sym} 420 1000 0 0 {name=l52 sig_type=std_logic lab=avss}
T {series pair, fanout 3} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l53 sig_type=std_logic lab=seln_mid}
C {lab_pin.sym} 380 1200 0 0 {name=l54 sig_type=std_logic lab=yb}
C {lab_pin.sym} 420 1230 0 0 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 1200 0 0 {name=l56 sig_type=std_logic lab=avss}
T {series pair, fanout 3} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 800 0 0 {name=M15 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1080 800 0 0 {name=l58 sig_type=std_logic lab=seln_b}
C {lab_pin.sym} 1120 830 0 0 {name=l59 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 1120 800 0 0 {name=l60 sig_type=std_logic lab=avdd}
T {edge 1 ns on 26u nmos gates} 1160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1000 0 0 {name=M16 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l61 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 1080 1000 0 0 {name=l62 sig_type=std_logic lab=seln_b}
C {lab_pin.sym} 1120 1030 0 0 {name=l63 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1120 1000 0 0 {name=l64 sig_type=std_logic lab=avss}
T {edge 1 ns on 26u nmos gates} 1160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=M17 l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l65 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1480 800 0 0 {name=l66 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 1520 830 0 0 {name=l67 sig_type=std_logic lab=dacnb}
C {lab_pin.sym} 1520 800 0 0 {name=l68 sig_type=std_logic lab=avdd}
T {edge 1 ns on 92u pmos gates} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=M18 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l69 sig_type=std_logic lab=dacnb}
C {lab_pin.sym} 1480 1000 0 0 {name=l70 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 1520 1030 0 0 {name=l71 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1520 1000 0 0 {name=l72 sig_type=std_logic lab=avss}
T {edge 1 ns on 92u pmos gates} 1560 1040 0 0 0.2 0.2 {}
