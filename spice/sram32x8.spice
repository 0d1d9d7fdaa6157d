.subckt sram32x8 CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TRIM0 TRIM1 VDD VDDA VSS

* CONTROL
xcontrol CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 RA1 RA2 RA3 RA4 SEL SELB
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 PRE_N WLEN SAE WDEN LE VDD VSS control

* ROW DECODER
xdecoder RA1 RA2 RA3 RA4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder

* ARRAY COLUMNS
* Bit i sits in column 2i + A0, so even columns take SELB and odd columns SEL.
* The cell sources (VSSA) are tied to VSS; no standby source bias.
xcol0 bl0 blb0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR0 data0 VDD VDDA VSS VSS column
xcol1 bl1 blb1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR0 data0 VDD VDDA VSS VSS column
xcol2 bl2 blb2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR1 data1 VDD VDDA VSS VSS column
xcol3 bl3 blb3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR1 data1 VDD VDDA VSS VSS column
xcol4 bl4 blb4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR2 data2 VDD VDDA VSS VSS column
xcol5 bl5 blb5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR2 data2 VDD VDDA VSS VSS column
xcol6 bl6 blb6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR3 data3 VDD VDDA VSS VSS column
xcol7 bl7 blb7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR3 data3 VDD VDDA VSS VSS column
xcol8 bl8 blb8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR4 data4 VDD VDDA VSS VSS column
xcol9 bl9 blb9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR4 data4 VDD VDDA VSS VSS column
xcol10 bl10 blb10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR5 data5 VDD VDDA VSS VSS column
xcol11 bl11 blb11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR5 data5 VDD VDDA VSS VSS column
xcol12 bl12 blb12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR6 data6 VDD VDDA VSS VSS column
xcol13 bl13 blb13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR6 data6 VDD VDDA VSS VSS column
xcol14 bl14 blb14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR7 data7 VDD VDDA VSS VSS column
xcol15 bl15 blb15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR7 data7 VDD VDDA VSS VSS column

* DATA LINES
* estimate before layout: 40 um between the two mux legs and the output latch
cwire_data0 data0 VSS 6f
cwire_data1 data1 VSS 6f
cwire_data2 data2 VSS 6f
cwire_data3 data3 VSS 6f
cwire_data4 data4 VSS 6f
cwire_data5 data5 VSS 6f
cwire_data6 data6 VSS 6f
cwire_data7 data7 VSS 6f

* OUTPUT LATCHES
xout0 data0 LE Q0 VDD VSS dout
xout1 data1 LE Q1 VDD VSS dout
xout2 data2 LE Q2 VDD VSS dout
xout3 data3 LE Q3 VDD VSS dout
xout4 data4 LE Q4 VDD VSS dout
xout5 data5 LE Q5 VDD VSS dout
xout6 data6 LE Q6 VDD VSS dout
xout7 data7 LE Q7 VDD VSS dout
.ends sram32x8
