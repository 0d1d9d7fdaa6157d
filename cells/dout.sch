v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=DIN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=LE}
C {opin.sym} -300 80 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPLE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=LE}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=le_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.3/0.13, min size} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNLE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=LE}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=le_b}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {0.15/0.13, min size} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=DIN}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=in_p}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {0.3/0.13, input gate, min L} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=le_b}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=in_p}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {0.3/0.13, input gate, min L} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=LE}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=hold}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=in_n}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VSS}
T {0.3/0.13, input gate, min L} 60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l21 lab=DIN}
C {lab_pin.sym} 420 220 0 1 {name=l22 lab=in_n}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=VSS}
T {0.3/0.13, input gate, min L} 460 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPFB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 820 220 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 820 280 0 1 {name=l27 lab=keep}
C {lab_pin.sym} 820 250 0 1 {name=l28 lab=VDD}
T {0.3/0.13, min size keeper} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l29 lab=hold}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=keep}
C {lab_pin.sym} 1220 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
T {0.15/0.13, min size keeper} 1260 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=keep}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=fb_p}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VDD}
T {0.15/0.13, keeper, weaker than input} 60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l37 lab=LE}
C {lab_pin.sym} 420 470 0 1 {name=l38 lab=fb_p}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=hold}
C {lab_pin.sym} 420 500 0 1 {name=l40 lab=VDD}
T {0.15/0.13, keeper, weaker than input} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l41 lab=le_b}
C {lab_pin.sym} 820 470 0 1 {name=l42 lab=hold}
C {lab_pin.sym} 820 530 0 1 {name=l43 lab=fb_n}
C {lab_pin.sym} 820 500 0 1 {name=l44 lab=VSS}
T {0.15/0.13, keeper, weaker than input} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l45 lab=keep}
C {lab_pin.sym} 1220 470 0 1 {name=l46 lab=fb_n}
C {lab_pin.sym} 1220 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l48 lab=VSS}
T {0.15/0.13, keeper, weaker than input} 1260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPQ l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=hold}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=Q}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
T {1.0/0.13, drives 10 fF} 60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l53 lab=hold}
C {lab_pin.sym} 420 720 0 1 {name=l54 lab=Q}
C {lab_pin.sym} 420 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSS}
T {0.5/0.13, drives 10 fF} 460 795 0 0 0.2 0.2 {}
