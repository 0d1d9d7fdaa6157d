v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=D}
C {ipin.sym} -400 120 0 0 {name=p4 lab=WDEN_COL}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=WDEN_COL}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enable_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.3/0.13, min size, local enable} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=WDEN_COL}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=enable_b}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {0.15/0.13, min size, local enable} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=D}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=data_b}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {0.3/0.13, min size, local data} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=D}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=data_b}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {0.15/0.13, min size, local data} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPBLA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=enable_b}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=pull_bl_mid}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
T {0.6/0.13, min size, drives one gate} 60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l21 lab=D}
C {lab_pin.sym} 420 220 0 1 {name=l22 lab=pull_bl_mid}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=pull_bl}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=VDD}
T {0.6/0.13, min size, drives one gate} 460 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNBLA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l25 lab=enable_b}
C {lab_pin.sym} 820 220 0 1 {name=l26 lab=pull_bl}
C {lab_pin.sym} 820 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l28 lab=VSS}
T {0.15/0.13, min size, drives one gate} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNBLB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=pull_bl}
C {lab_pin.sym} 1220 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
T {0.15/0.13, min size, drives one gate} 1260 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPBLBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=enable_b}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=pull_blb_mid}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VDD}
T {0.6/0.13, min size, drives one gate} 60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPBLBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l37 lab=data_b}
C {lab_pin.sym} 420 470 0 1 {name=l38 lab=pull_blb_mid}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=pull_blb}
C {lab_pin.sym} 420 500 0 1 {name=l40 lab=VDD}
T {0.6/0.13, min size, drives one gate} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNBLBA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l41 lab=enable_b}
C {lab_pin.sym} 820 470 0 1 {name=l42 lab=pull_blb}
C {lab_pin.sym} 820 530 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l44 lab=VSS}
T {0.15/0.13, min size, drives one gate} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNBLBB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l45 lab=data_b}
C {lab_pin.sym} 1220 470 0 1 {name=l46 lab=pull_blb}
C {lab_pin.sym} 1220 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l48 lab=VSS}
T {0.15/0.13, min size, drives one gate} 1260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=WDEN_COL}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=BL}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=mid_bl}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VSS}
T {0.6/0.13, write stack, min L leaks least} 60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l53 lab=pull_bl}
C {lab_pin.sym} 420 720 0 1 {name=l54 lab=mid_bl}
C {lab_pin.sym} 420 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSS}
T {0.6/0.13, write stack, min L leaks least} 460 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l57 lab=WDEN_COL}
C {lab_pin.sym} 820 720 0 1 {name=l58 lab=BLB}
C {lab_pin.sym} 820 780 0 1 {name=l59 lab=mid_blb}
C {lab_pin.sym} 820 750 0 1 {name=l60 lab=VSS}
T {0.6/0.13, write stack, min L leaks least} 860 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l61 lab=pull_blb}
C {lab_pin.sym} 1220 720 0 1 {name=l62 lab=mid_blb}
C {lab_pin.sym} 1220 780 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l64 lab=VSS}
T {0.6/0.13, write stack, min L leaks least} 1260 795 0 0 0.2 0.2 {}
