* Kit buffers drive every macro input, so each pin sees a real source impedance and edge.
.subckt pin_drivers clk_s en_s we_s a0_s a1_s a2_s a3_s a4_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s
+ trim0_s trim1_s CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 VDD VSS
xclk CLK clk_s VDD VSS sg13g2_buf_4
xen EN en_s VDD VSS sg13g2_buf_1
xwe WE we_s VDD VSS sg13g2_buf_1
xa0 A0 a0_s VDD VSS sg13g2_buf_1
xa1 A1 a1_s VDD VSS sg13g2_buf_1
xa2 A2 a2_s VDD VSS sg13g2_buf_1
xa3 A3 a3_s VDD VSS sg13g2_buf_1
xa4 A4 a4_s VDD VSS sg13g2_buf_1
xd0 D0 d0_s VDD VSS sg13g2_buf_1
xd1 D1 d1_s VDD VSS sg13g2_buf_1
xd2 D2 d2_s VDD VSS sg13g2_buf_1
xd3 D3 d3_s VDD VSS sg13g2_buf_1
xd4 D4 d4_s VDD VSS sg13g2_buf_1
xd5 D5 d5_s VDD VSS sg13g2_buf_1
xd6 D6 d6_s VDD VSS sg13g2_buf_1
xd7 D7 d7_s VDD VSS sg13g2_buf_1
xtrim0 TRIM0 trim0_s VDD VSS sg13g2_buf_1
xtrim1 TRIM1 trim1_s VDD VSS sg13g2_buf_1
.ends pin_drivers
