* Every macro input is fed from its bench source through 500 ohm, a real source impedance.
.subckt pin_drivers clk_s en_s we_s a0_s a1_s a2_s a3_s a4_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s
+ trim0_s trim1_s CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 VDD VSS
rclk clk_s CLK 500
ren en_s EN 500
rwe we_s WE 500
ra0 a0_s A0 500
ra1 a1_s A1 500
ra2 a2_s A2 500
ra3 a3_s A3 500
ra4 a4_s A4 500
rd0 d0_s D0 500
rd1 d1_s D1 500
rd2 d2_s D2 500
rd3 d3_s D3 500
rd4 d4_s D4 500
rd5 d5_s D5 500
rd6 d6_s D6 500
rd7 d7_s D7 500
rtrim0 trim0_s TRIM0 500
rtrim1 trim1_s TRIM1 500
.ends pin_drivers
