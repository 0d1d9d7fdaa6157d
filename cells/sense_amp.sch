v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SAE_COL}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SAE_COL}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {0.3/0.3, weak tail, inputs integrate at low overdrive} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN1 l=0.15u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=BL}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=drain_l}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {8.0/0.15, wide input pair, gain and area for offset} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIN2 l=0.15u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=drain_r}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {8.0/0.15, wide input pair, gain and area for offset} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MX1 l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=out_r}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=out_l}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=drain_l}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {2.0/0.4, latch, area for offset} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MX2 l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=out_l}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=out_r}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=drain_r}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VSS}
T {2.0/0.4, latch, area for offset} 60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPX1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l21 lab=out_r}
C {lab_pin.sym} 420 220 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=out_l}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=VDD}
T {0.6/0.2, small, larger raised offset} 460 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPX2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l25 lab=out_l}
C {lab_pin.sym} 820 220 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 820 280 0 1 {name=l27 lab=out_r}
C {lab_pin.sym} 820 250 0 1 {name=l28 lab=VDD}
T {0.6/0.2, small, larger raised offset} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l29 lab=SAE_COL}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 280 0 1 {name=l31 lab=out_l}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VDD}
T {0.3/0.13, reset, min L} 1260 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=SAE_COL}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=out_r}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VDD}
T {0.3/0.13, reset, min L} 60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l37 lab=SAE_COL}
C {lab_pin.sym} 420 470 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=drain_l}
C {lab_pin.sym} 420 500 0 1 {name=l40 lab=VDD}
T {0.3/0.13, reset, min L} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l41 lab=SAE_COL}
C {lab_pin.sym} 820 470 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 530 0 1 {name=l43 lab=drain_r}
C {lab_pin.sym} 820 500 0 1 {name=l44 lab=VDD}
T {0.3/0.13, reset, min L} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPSET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l45 lab=out_l}
C {lab_pin.sym} 1220 470 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 530 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 1220 500 0 1 {name=l48 lab=VDD}
T {0.3/0.13, min load on latch node} 1260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPSETF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=out_b}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
T {0.3/0.13, set-reset feedback} 60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNSETF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l53 lab=out_b}
C {lab_pin.sym} 420 720 0 1 {name=l54 lab=OUT}
C {lab_pin.sym} 420 780 0 1 {name=l55 lab=set_mid}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSS}
T {0.3/0.13, set-reset feedback} 460 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MNSET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l57 lab=out_l}
C {lab_pin.sym} 820 720 0 1 {name=l58 lab=set_mid}
C {lab_pin.sym} 820 780 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 750 0 1 {name=l60 lab=VSS}
T {0.15/0.13, min load, next to ground} 860 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MPRST l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l61 lab=out_r}
C {lab_pin.sym} 1220 720 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 780 0 1 {name=l63 lab=out_b}
C {lab_pin.sym} 1220 750 0 1 {name=l64 lab=VDD}
T {0.3/0.13, min load on latch node} 1260 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPRSTF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 20 970 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=out_b}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
T {0.3/0.13, set-reset feedback} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNRSTF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 420 970 0 1 {name=l70 lab=out_b}
C {lab_pin.sym} 420 1030 0 1 {name=l71 lab=rst_mid}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=VSS}
T {0.3/0.13, set-reset feedback} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l73 lab=out_r}
C {lab_pin.sym} 820 970 0 1 {name=l74 lab=rst_mid}
C {lab_pin.sym} 820 1030 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l76 lab=VSS}
T {0.15/0.13, min load, next to ground} 860 1045 0 0 0.2 0.2 {}
