v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRIM1}
C {opin.sym} -400 120 0 0 {name=p4 lab=SAE_TAP}
C {opin.sym} -400 160 0 0 {name=p5 lab=END_TAP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.42u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {long channel, two stages to the first tap} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1 l=0.42u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {same length as its pull-up} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.42u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=stage2}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {long channel, two stages to the first tap} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.42u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=stage2}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {same length as its pull-up} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=stage3}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
T {half a trim step a stage} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MN3 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=stage3}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
T {same length as its pull-up} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=stage4}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {half a trim step a stage} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN4 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 520 270 0 1 {name=l30 lab=stage4}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=VSS}
T {same length as its pull-up} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP5 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l33 lab=stage4}
C {lab_pin.sym} 1020 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=stage5}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=VDD}
T {half a trim step a stage} 1060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l37 lab=stage4}
C {lab_pin.sym} 1520 270 0 1 {name=l38 lab=stage5}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
T {same length as its pull-up} 1560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP6 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l41 lab=stage5}
C {lab_pin.sym} 2020 270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=stage6}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=VDD}
T {half a trim step a stage} 2060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MN6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 300 0 0 {name=l45 lab=stage5}
C {lab_pin.sym} 2520 270 0 1 {name=l46 lab=stage6}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=VSS}
T {same length as its pull-up} 2560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP7 l=0.45u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=stage6}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=stage7}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {half a trim step a stage} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN7 l=0.45u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l53 lab=stage6}
C {lab_pin.sym} 520 570 0 1 {name=l54 lab=stage7}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=VSS}
T {same length as its pull-up} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP8 l=0.45u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l57 lab=stage7}
C {lab_pin.sym} 1020 570 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=stage8}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=VDD}
T {half a trim step a stage} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN8 l=0.45u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l61 lab=stage7}
C {lab_pin.sym} 1520 570 0 1 {name=l62 lab=stage8}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=VSS}
T {same length as its pull-up} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l65 lab=TRIM0}
C {lab_pin.sym} 2020 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=TRIM0_n}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=VDD}
T {static select, min size} 2060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 600 0 0 {name=l69 lab=TRIM0}
C {lab_pin.sym} 2520 570 0 1 {name=l70 lab=TRIM0_n}
C {lab_pin.sym} 2520 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2520 600 0 1 {name=l72 lab=VSS}
T {min size} 2560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=TRIM1}
C {lab_pin.sym} 20 870 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=TRIM1_n}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDD}
T {static select, min size} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l77 lab=TRIM1}
C {lab_pin.sym} 520 870 0 1 {name=l78 lab=TRIM1_n}
C {lab_pin.sym} 520 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l80 lab=VSS}
T {min size} 560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l81 lab=TRIM0_n}
C {lab_pin.sym} 1020 870 0 1 {name=l82 lab=select_low}
C {lab_pin.sym} 1020 930 0 1 {name=l83 lab=stage2}
C {lab_pin.sym} 1020 900 0 1 {name=l84 lab=VSS}
T {transmission gate} 1060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l85 lab=TRIM0}
C {lab_pin.sym} 1520 870 0 1 {name=l86 lab=stage2}
C {lab_pin.sym} 1520 930 0 1 {name=l87 lab=select_low}
C {lab_pin.sym} 1520 900 0 1 {name=l88 lab=VDD}
T {transmission gate} 1560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l89 lab=TRIM0}
C {lab_pin.sym} 2020 870 0 1 {name=l90 lab=select_low}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=stage4}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=VSS}
T {transmission gate} 2060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 900 0 0 {name=l93 lab=TRIM0_n}
C {lab_pin.sym} 2520 870 0 1 {name=l94 lab=stage4}
C {lab_pin.sym} 2520 930 0 1 {name=l95 lab=select_low}
C {lab_pin.sym} 2520 900 0 1 {name=l96 lab=VDD}
T {transmission gate} 2560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=TRIM0_n}
C {lab_pin.sym} 20 1170 0 1 {name=l98 lab=select_high}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=stage6}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {transmission gate} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l101 lab=TRIM0}
C {lab_pin.sym} 520 1170 0 1 {name=l102 lab=stage6}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=select_high}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=VDD}
T {transmission gate} 560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l105 lab=TRIM0}
C {lab_pin.sym} 1020 1170 0 1 {name=l106 lab=select_high}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=stage8}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=VSS}
T {transmission gate} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l109 lab=TRIM0_n}
C {lab_pin.sym} 1520 1170 0 1 {name=l110 lab=stage8}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=select_high}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=VDD}
T {transmission gate} 1560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l113 lab=TRIM1_n}
C {lab_pin.sym} 2020 1170 0 1 {name=l114 lab=select}
C {lab_pin.sym} 2020 1230 0 1 {name=l115 lab=select_low}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 lab=VSS}
T {transmission gate} 2060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1200 0 0 {name=l117 lab=TRIM1}
C {lab_pin.sym} 2520 1170 0 1 {name=l118 lab=select_low}
C {lab_pin.sym} 2520 1230 0 1 {name=l119 lab=select}
C {lab_pin.sym} 2520 1200 0 1 {name=l120 lab=VDD}
T {transmission gate} 2560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=TRIM1}
C {lab_pin.sym} 20 1470 0 1 {name=l122 lab=select}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=select_high}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VSS}
T {transmission gate} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l125 lab=TRIM1_n}
C {lab_pin.sym} 520 1470 0 1 {name=l126 lab=select_high}
C {lab_pin.sym} 520 1530 0 1 {name=l127 lab=select}
C {lab_pin.sym} 520 1500 0 1 {name=l128 lab=VDD}
T {transmission gate} 560 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MP17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l129 lab=select}
C {lab_pin.sym} 1020 1470 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1020 1530 0 1 {name=l131 lab=tail1}
C {lab_pin.sym} 1020 1500 0 1 {name=l132 lab=VDD}
T {min length, light load on the select node} 1060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l133 lab=select}
C {lab_pin.sym} 1520 1470 0 1 {name=l134 lab=tail1}
C {lab_pin.sym} 1520 1530 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l136 lab=VSS}
T {same length as its pull-up} 1560 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP18 l=0.95u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l137 lab=tail1}
C {lab_pin.sym} 2020 1470 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2020 1530 0 1 {name=l139 lab=tail2}
C {lab_pin.sym} 2020 1500 0 1 {name=l140 lab=VDD}
T {long channel, tap to end delay} 2060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1500 0 0 {name=MN18 l=0.95u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1500 0 0 {name=l141 lab=tail1}
C {lab_pin.sym} 2520 1470 0 1 {name=l142 lab=tail2}
C {lab_pin.sym} 2520 1530 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2520 1500 0 1 {name=l144 lab=VSS}
T {same length as its pull-up} 2560 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP19 l=0.7u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l145 lab=tail2}
C {lab_pin.sym} 20 1770 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=tail3}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=VDD}
T {long channel, tap to end delay} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MN19 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l149 lab=tail2}
C {lab_pin.sym} 520 1770 0 1 {name=l150 lab=tail3}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=VSS}
T {same length as its pull-up} 560 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MP20 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l153 lab=tail3}
C {lab_pin.sym} 1020 1770 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1020 1830 0 1 {name=l155 lab=tail4}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=VDD}
T {long channel, tap to end delay} 1060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MN20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1800 0 0 {name=l157 lab=tail3}
C {lab_pin.sym} 1520 1770 0 1 {name=l158 lab=tail4}
C {lab_pin.sym} 1520 1830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=VSS}
T {same length as its pull-up} 1560 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MP21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l161 lab=select}
C {lab_pin.sym} 2020 1770 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 2020 1830 0 1 {name=l163 lab=sae_n}
C {lab_pin.sym} 2020 1800 0 1 {name=l164 lab=VDD}
T {NAND2 with IN, fast fall of the tap} 2060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1800 0 0 {name=MP22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1800 0 0 {name=l165 lab=IN}
C {lab_pin.sym} 2520 1770 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 2520 1830 0 1 {name=l167 lab=sae_n}
C {lab_pin.sym} 2520 1800 0 1 {name=l168 lab=VDD}
T {NAND2 pull-up} 2560 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l169 lab=select}
C {lab_pin.sym} 20 2070 0 1 {name=l170 lab=sae_n}
C {lab_pin.sym} 20 2130 0 1 {name=l171 lab=sae_stack}
C {lab_pin.sym} 20 2100 0 1 {name=l172 lab=VSS}
T {2-stack at 2x width} 60 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=MN22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2100 0 0 {name=l173 lab=IN}
C {lab_pin.sym} 520 2070 0 1 {name=l174 lab=sae_stack}
C {lab_pin.sym} 520 2130 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 520 2100 0 1 {name=l176 lab=VSS}
T {2-stack at 2x width} 560 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=MP23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=l177 lab=sae_n}
C {lab_pin.sym} 1020 2070 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1020 2130 0 1 {name=l179 lab=SAE_TAP}
C {lab_pin.sym} 1020 2100 0 1 {name=l180 lab=VDD}
T {drives the control gates} 1060 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2100 0 0 {name=l181 lab=sae_n}
C {lab_pin.sym} 1520 2070 0 1 {name=l182 lab=SAE_TAP}
C {lab_pin.sym} 1520 2130 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 2100 0 1 {name=l184 lab=VSS}
T {2:1 beta} 1560 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MP24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l185 lab=tail4}
C {lab_pin.sym} 2020 2070 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 2020 2130 0 1 {name=l187 lab=end_n}
C {lab_pin.sym} 2020 2100 0 1 {name=l188 lab=VDD}
T {NAND2 with IN, fast fall of the tap} 2060 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2100 0 0 {name=MP25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 2100 0 0 {name=l189 lab=IN}
C {lab_pin.sym} 2520 2070 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 2520 2130 0 1 {name=l191 lab=end_n}
C {lab_pin.sym} 2520 2100 0 1 {name=l192 lab=VDD}
T {NAND2 pull-up} 2560 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l193 lab=tail4}
C {lab_pin.sym} 20 2370 0 1 {name=l194 lab=end_n}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=end_stack}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=VSS}
T {2-stack at 2x width} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MN25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2400 0 0 {name=l197 lab=IN}
C {lab_pin.sym} 520 2370 0 1 {name=l198 lab=end_stack}
C {lab_pin.sym} 520 2430 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 520 2400 0 1 {name=l200 lab=VSS}
T {2-stack at 2x width} 560 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MP26 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=l201 lab=end_n}
C {lab_pin.sym} 1020 2370 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1020 2430 0 1 {name=l203 lab=END_TAP}
C {lab_pin.sym} 1020 2400 0 1 {name=l204 lab=VDD}
T {drives the control gates} 1060 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2400 0 0 {name=l205 lab=end_n}
C {lab_pin.sym} 1520 2370 0 1 {name=l206 lab=END_TAP}
C {lab_pin.sym} 1520 2430 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 2400 0 1 {name=l208 lab=VSS}
T {2:1 beta} 1560 2380 0 0 0.2 0.2 {}
