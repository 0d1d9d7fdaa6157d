v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SEL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=SAE}
C {ipin.sym} -400 80 0 0 {name=p3 lab=WDEN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=SA_OUT}
C {opin.sym} -300 160 0 0 {name=p5 lab=SAE_COL}
C {opin.sym} -300 200 0 0 {name=p6 lab=WDEN_COL}
C {opin.sym} -300 240 0 0 {name=p7 lab=DOUT}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPSAEA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sae_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.4/0.13, gate for column enable} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPSAEB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=SEL}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=sae_b}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {0.4/0.13, gate for column enable} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNSAEA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=SAE}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=sae_b}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=sae_b_mid}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {0.4/0.13, gate for column enable} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNSAEB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=SEL}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=sae_b_mid}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {0.4/0.13, gate for column enable} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPSAE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=sae_b}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=SAE_COL}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
T {1.0/0.13, drives tail and four resets} 60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNSAE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l21 lab=sae_b}
C {lab_pin.sym} 420 220 0 1 {name=l22 lab=SAE_COL}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=VSS}
T {0.5/0.13, drives tail and four resets} 460 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPWRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l25 lab=WDEN}
C {lab_pin.sym} 820 220 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 820 280 0 1 {name=l27 lab=wden_b}
C {lab_pin.sym} 820 250 0 1 {name=l28 lab=VDD}
T {0.3/0.13, gate for column enable} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPWRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l29 lab=SEL}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 280 0 1 {name=l31 lab=wden_b}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VDD}
T {0.3/0.13, gate for column enable} 1260 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNWRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=WDEN}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=wden_b}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=wden_b_mid}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VSS}
T {0.3/0.13, gate for column enable} 60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNWRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l37 lab=SEL}
C {lab_pin.sym} 420 470 0 1 {name=l38 lab=wden_b_mid}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l40 lab=VSS}
T {0.3/0.13, gate for column enable} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPWR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l41 lab=wden_b}
C {lab_pin.sym} 820 470 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 530 0 1 {name=l43 lab=WDEN_COL}
C {lab_pin.sym} 820 500 0 1 {name=l44 lab=VDD}
T {0.6/0.13, drives driver stack gates} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNWR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l45 lab=wden_b}
C {lab_pin.sym} 1220 470 0 1 {name=l46 lab=WDEN_COL}
C {lab_pin.sym} 1220 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l48 lab=VSS}
T {0.3/0.13, drives driver stack gates} 1260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPSEL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=SEL}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=sel_b}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
T {0.3/0.13, min size} 60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNSEL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l53 lab=SEL}
C {lab_pin.sym} 420 720 0 1 {name=l54 lab=sel_b}
C {lab_pin.sym} 420 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSS}
T {0.15/0.13, min size} 460 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MPOUT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l57 lab=SA_OUT}
C {lab_pin.sym} 820 720 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 820 780 0 1 {name=l59 lab=out_b}
C {lab_pin.sym} 820 750 0 1 {name=l60 lab=VDD}
T {0.3/0.13, min size} 860 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNOUT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l61 lab=SA_OUT}
C {lab_pin.sym} 1220 720 0 1 {name=l62 lab=out_b}
C {lab_pin.sym} 1220 780 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l64 lab=VSS}
T {0.15/0.13, min size} 1260 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPT1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=out_b}
C {lab_pin.sym} 20 970 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=tri_p}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
T {1.0/0.13, data line pull-up} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPT2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l69 lab=sel_b}
C {lab_pin.sym} 420 970 0 1 {name=l70 lab=tri_p}
C {lab_pin.sym} 420 1030 0 1 {name=l71 lab=DOUT}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=VDD}
T {1.0/0.13, data line pull-up} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l73 lab=SEL}
C {lab_pin.sym} 820 970 0 1 {name=l74 lab=DOUT}
C {lab_pin.sym} 820 1030 0 1 {name=l75 lab=tri_n}
C {lab_pin.sym} 820 1000 0 1 {name=l76 lab=VSS}
T {0.5/0.13, data line pull-down} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l77 lab=out_b}
C {lab_pin.sym} 1220 970 0 1 {name=l78 lab=tri_n}
C {lab_pin.sym} 1220 1030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l80 lab=VSS}
T {0.5/0.13, data line pull-down} 1260 1045 0 0 0.2 0.2 {}
