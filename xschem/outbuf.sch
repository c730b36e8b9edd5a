v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=y}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=ck}
C {opin.sym} -600 -320 0 0 {name=p3 lab=bs}
C {opin.sym} -600 -280 0 0 {name=p4 lab=clkd}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=dvdd}
T {pmos sees only dvdd, ss_cold 1.08 v} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=avss}
T {avdd-level gate, dvdd rail} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=yb}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=bs}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=dvdd}
T {20 ff load, 1 ns at 1.08 v} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M4 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=bs}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=yb}
C {lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=avss}
T {20 ff load, 1 ns at 1.08 v} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=dvdd}
T {pmos sees only dvdd, ss_cold 1.08 v} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=avss}
T {avdd-level gate, dvdd rail} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 380 600 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 630 0 0 {name=l27 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 420 600 0 0 {name=l28 sig_type=std_logic lab=dvdd}
T {20 ff load, 1 ns at 1.08 v} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M8 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l29 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 380 800 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 830 0 0 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 800 0 0 {name=l32 sig_type=std_logic lab=avss}
T {20 ff load, 1 ns at 1.08 v} 460 840 0 0 0.2 0.2 {}
