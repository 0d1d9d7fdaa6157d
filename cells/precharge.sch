v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=PRE_N}
C {lab_pin.sym} -80 -30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} -80 0 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -80 30 0 1 {name=l4 lab=BL}
T {0.5/0.13 restores 20 fF in 0.4 ns at ss cold, min length as it is on in standby} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=PRE_N}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=BLB}
T {0.5/0.13 restores 20 fF in 0.4 ns at ss cold, min length as it is on in standby} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 150 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 150 0 0 {name=l9 lab=PRE_N}
C {lab_pin.sym} 70 120 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 70 150 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 70 180 0 1 {name=l12 lab=BLB}
T {0.3/0.13 equalizer, min length} 90 190 0 0 0.2 0.2 {}
