v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=WLEN}
C {opin.sym} -400 120 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PA}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nand_out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {NAND3 pull-up, one of three in parallel} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=nand_out}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {NAND3 pull-up} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=WLEN}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=nand_out}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {NAND3 pull-up} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=WLEN}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=nand_out}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=stack_upper}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {3-stack at 3x width, WLEN on top as the late input} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=stack_upper}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=stack_lower}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {3-stack at 3x width} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=PA}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=stack_lower}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
T {3-stack at 3x width} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=nand_out}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=WL}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {drives 64 access gates and 16 slices of wire, about 0.13 ns rise at tt} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=nand_out}
C {lab_pin.sym} 520 270 0 1 {name=l30 lab=WL}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=VSS}
T {holds WL low against bitline coupling} 560 280 0 0 0.2 0.2 {}
