.subckt column_periphery BL BLB SAE WDEN SEL D DOUT VDD VSS

* MUX LEG
xmux SEL SAE WDEN sa_out sae_col wden_col DOUT VDD VSS mux_leg

* WRITE
xwrite BL BLB D wden_col VDD VSS write_driver

* SENSE
xsense BL BLB sae_col sa_out VDD VSS sense_amp
.ends column_periphery

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SAE WDEN SEL D DOUT VDD VDDA VSSA VSS

* ARRAY
xcell0 BL BLB WL0 q0 qb0 VDDA VSSA VSS bitcell
xcell1 BL BLB WL1 q1 qb1 VDDA VSSA VSS bitcell
xcell2 BL BLB WL2 q2 qb2 VDDA VSSA VSS bitcell
xcell3 BL BLB WL3 q3 qb3 VDDA VSSA VSS bitcell
xcell4 BL BLB WL4 q4 qb4 VDDA VSSA VSS bitcell
xcell5 BL BLB WL5 q5 qb5 VDDA VSSA VSS bitcell
xcell6 BL BLB WL6 q6 qb6 VDDA VSSA VSS bitcell
xcell7 BL BLB WL7 q7 qb7 VDDA VSSA VSS bitcell
xcell8 BL BLB WL8 q8 qb8 VDDA VSSA VSS bitcell
xcell9 BL BLB WL9 q9 qb9 VDDA VSSA VSS bitcell
xcell10 BL BLB WL10 q10 qb10 VDDA VSSA VSS bitcell
xcell11 BL BLB WL11 q11 qb11 VDDA VSSA VSS bitcell
xcell12 BL BLB WL12 q12 qb12 VDDA VSSA VSS bitcell
xcell13 BL BLB WL13 q13 qb13 VDDA VSSA VSS bitcell
xcell14 BL BLB WL14 q14 qb14 VDDA VSSA VSS bitcell
xcell15 BL BLB WL15 q15 qb15 VDDA VSSA VSS bitcell

* PRECHARGE
xprecharge BL BLB PRE_N VDDA precharge

* PERIPHERY
xperiphery BL BLB SAE WDEN SEL D DOUT VDD VSS column_periphery
.ends column
