v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=A1}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y0}
C {opin.sym} -400 120 0 0 {name=p4 lab=Y1}
C {opin.sym} -400 160 0 0 {name=p5 lab=Y2}
C {opin.sym} -400 200 0 0 {name=p6 lab=Y3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A0_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {drives two NAND inputs} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=A0_n}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {2:1 beta} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=A1_n}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {drives two NAND inputs} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=A1}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=A1_n}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {2:1 beta} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=A1_n}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=nand0}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
T {NAND2 pull-up} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=A0_n}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=nand0}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VDD}
T {NAND2 pull-up} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=A1_n}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=nand0}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=stack0}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {2-stack at 2x width} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=A0_n}
C {lab_pin.sym} 520 270 0 1 {name=l30 lab=stack0}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=VSS}
T {2-stack at 2x width} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l33 lab=nand0}
C {lab_pin.sym} 1020 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=Y0}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=VDD}
T {four wordline driver inputs and wire} 1060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l37 lab=nand0}
C {lab_pin.sym} 1520 270 0 1 {name=l38 lab=Y0}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
T {2:1 beta} 1560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l41 lab=A1_n}
C {lab_pin.sym} 2020 270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=nand1}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=VDD}
T {NAND2 pull-up} 2060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 300 0 0 {name=l45 lab=A0}
C {lab_pin.sym} 2520 270 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=nand1}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=VDD}
T {NAND2 pull-up} 2560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=A1_n}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=nand1}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=stack1}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {2-stack at 2x width} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l53 lab=A0}
C {lab_pin.sym} 520 570 0 1 {name=l54 lab=stack1}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=VSS}
T {2-stack at 2x width} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP8 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l57 lab=nand1}
C {lab_pin.sym} 1020 570 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=Y1}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=VDD}
T {four wordline driver inputs and wire} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l61 lab=nand1}
C {lab_pin.sym} 1520 570 0 1 {name=l62 lab=Y1}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=VSS}
T {2:1 beta} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l65 lab=A1}
C {lab_pin.sym} 2020 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=nand2}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=VDD}
T {NAND2 pull-up} 2060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 600 0 0 {name=l69 lab=A0_n}
C {lab_pin.sym} 2520 570 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2520 630 0 1 {name=l71 lab=nand2}
C {lab_pin.sym} 2520 600 0 1 {name=l72 lab=VDD}
T {NAND2 pull-up} 2560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=A1}
C {lab_pin.sym} 20 870 0 1 {name=l74 lab=nand2}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=stack2}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
T {2-stack at 2x width} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l77 lab=A0_n}
C {lab_pin.sym} 520 870 0 1 {name=l78 lab=stack2}
C {lab_pin.sym} 520 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l80 lab=VSS}
T {2-stack at 2x width} 560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l81 lab=nand2}
C {lab_pin.sym} 1020 870 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1020 930 0 1 {name=l83 lab=Y2}
C {lab_pin.sym} 1020 900 0 1 {name=l84 lab=VDD}
T {four wordline driver inputs and wire} 1060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l85 lab=nand2}
C {lab_pin.sym} 1520 870 0 1 {name=l86 lab=Y2}
C {lab_pin.sym} 1520 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l88 lab=VSS}
T {2:1 beta} 1560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l89 lab=A1}
C {lab_pin.sym} 2020 870 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=nand3}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=VDD}
T {NAND2 pull-up} 2060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=MP13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 900 0 0 {name=l93 lab=A0}
C {lab_pin.sym} 2520 870 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2520 930 0 1 {name=l95 lab=nand3}
C {lab_pin.sym} 2520 900 0 1 {name=l96 lab=VDD}
T {NAND2 pull-up} 2560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=A1}
C {lab_pin.sym} 20 1170 0 1 {name=l98 lab=nand3}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=stack3}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {2-stack at 2x width} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MN13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l101 lab=A0}
C {lab_pin.sym} 520 1170 0 1 {name=l102 lab=stack3}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=VSS}
T {2-stack at 2x width} 560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP14 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l105 lab=nand3}
C {lab_pin.sym} 1020 1170 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=Y3}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=VDD}
T {four wordline driver inputs and wire} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l109 lab=nand3}
C {lab_pin.sym} 1520 1170 0 1 {name=l110 lab=Y3}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=VSS}
T {2:1 beta} 1560 1180 0 0 0.2 0.2 {}
