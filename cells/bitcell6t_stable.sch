v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=Q}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=QB}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=VSSA}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=MP1 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l1 lab=QB}
C {lab_pin.sym} -80 -130 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} -80 -100 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -80 -70 0 1 {name=l4 lab=Q}
T {0.15/0.85 as in the 8T core, long and weak for writability} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 0 {name=MN1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 50 0 0 {name=l5 lab=QB}
C {lab_pin.sym} -80 20 0 1 {name=l6 lab=Q}
C {lab_pin.sym} -80 50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 80 0 1 {name=l8 lab=VSSA}
T {0.45/0.13 cell ratio 3 for read margin at ff, wider rather than a longer access, which leaks more} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 220 -130 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=QB}
T {0.15/0.85 as in the 8T core, long and weak for writability} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MN2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 220 20 0 1 {name=l14 lab=QB}
C {lab_pin.sym} 220 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l16 lab=VSSA}
T {0.45/0.13 cell ratio 3 for read margin at ff, wider rather than a longer access, which leaks more} 240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=MA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 150 0 0 {name=l17 lab=WL}
C {lab_pin.sym} -380 120 0 1 {name=l18 lab=BL}
C {lab_pin.sym} -380 150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -380 180 0 1 {name=l20 lab=Q}
T {0.15/0.13 min size access, least off-current at ff} -360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l25 lab=WL}
C {lab_pin.sym} 520 120 0 1 {name=l26 lab=BLB}
C {lab_pin.sym} 520 150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 180 0 1 {name=l28 lab=QB}
T {0.15/0.13 min size access, least off-current at ff} 540 190 0 0 0.2 0.2 {}
