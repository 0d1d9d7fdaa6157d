.subckt control CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 RA1 RA2 RA3 RA4 SEL SELB DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 PRE_N WLEN SAE WDEN LE VDD VSS

* INPUT BUFFERS
xclock clock CLK VDD VSS sg13g2_buf_4
xenable enable EN VDD VSS sg13g2_buf_2
xtie reset_off VDD VSS sg13g2_tiehi

* INPUT REGISTERS
* A register reloads its own output while EN is low, so a running clock keeps the state. It
* still switches the clock buffer and every register on VDD, so standby means CLK stopped.
xhold_we we_next we_reg WE enable VDD VSS sg13g2_mux2_1
xreg_we we_reg clock we_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_a0 a0_next sel_reg A0 enable VDD VSS sg13g2_mux2_1
xreg_a0 sel_reg clock a0_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_a1 a1_next RA1 A1 enable VDD VSS sg13g2_mux2_1
xreg_a1 RA1 clock a1_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_a2 a2_next RA2 A2 enable VDD VSS sg13g2_mux2_1
xreg_a2 RA2 clock a2_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_a3 a3_next RA3 A3 enable VDD VSS sg13g2_mux2_1
xreg_a3 RA3 clock a3_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_a4 a4_next RA4 A4 enable VDD VSS sg13g2_mux2_1
xreg_a4 RA4 clock a4_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d0 d0_next DR0 D0 enable VDD VSS sg13g2_mux2_1
xreg_d0 DR0 clock d0_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d1 d1_next DR1 D1 enable VDD VSS sg13g2_mux2_1
xreg_d1 DR1 clock d1_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d2 d2_next DR2 D2 enable VDD VSS sg13g2_mux2_1
xreg_d2 DR2 clock d2_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d3 d3_next DR3 D3 enable VDD VSS sg13g2_mux2_1
xreg_d3 DR3 clock d3_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d4 d4_next DR4 D4 enable VDD VSS sg13g2_mux2_1
xreg_d4 DR4 clock d4_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d5 d5_next DR5 D5 enable VDD VSS sg13g2_mux2_1
xreg_d5 DR5 clock d5_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d6 d6_next DR6 D6 enable VDD VSS sg13g2_mux2_1
xreg_d6 DR6 clock d6_next reset_off VDD VSS sg13g2_dfrbpq_1
xhold_d7 d7_next DR7 D7 enable VDD VSS sg13g2_mux2_1
xreg_d7 DR7 clock d7_next reset_off VDD VSS sg13g2_dfrbpq_1

* COLUMN SELECT
xsel SEL sel_reg VDD VSS sg13g2_buf_2
xselb SELB sel_reg VDD VSS sg13g2_inv_2

* TIMING LATCH
* END_TAP clears the latch, so a latch that powers up set ends its own access within one chain delay.
* The clear is held back by three delay gates so that LE stays open after the amplifier, the mux
* leg and the data line have settled under the extracted bitline and select wire. LE is open
* 1.20 ns at tt and 1.44 ns at ss_1p08V_m20C, where Q settles 0.61 ns before it closes (trim
* bench); with two gates that margin was 0.156 ns.
xend end_n end_tap VDD VSS sg13g2_inv_2
xclear_delay1 clear_d1 end_tap VDD VSS sg13g2_dlygate4sd3_1
xclear_delay2 clear_d2 clear_d1 VDD VSS sg13g2_dlygate4sd3_1
xclear_delay3 clear_d3 clear_d2 VDD VSS sg13g2_dlygate4sd3_1
xclear clear_n clear_d3 VDD VSS sg13g2_inv_2
xlatch ACT clock enable clear_n VDD VSS sg13g2_dfrbpq_1
xprecharge PRE_N ACT VDD VSS sg13g2_buf_4

* SETTLE DELAY
* GO waits for the predecoders to take the new row address before WLEN can rise.
xsettle GO ACT VDD VSS sg13g2_dlygate4sd1_1

* DELAY CHAIN
xchain GO TRIM0 TRIM1 sae_tap end_tap VDD VSS delay_chain

* ENABLES
xread read we_reg VDD VSS sg13g2_inv_1
xsae_gate sae_n sae_tap ACT read VDD VSS sg13g2_nand3_1
xsae SAE sae_n VDD VSS sg13g2_inv_4
* SAE_TAP drops WLEN on reads to limit the bitline swing.
xread_stop read_stop_n read sae_tap VDD VSS sg13g2_nand2_1
xwlen_gate wlen_n GO read_stop_n end_n VDD VSS sg13g2_nand3_1
xwlen WLEN wlen_n VDD VSS sg13g2_inv_4
xwden_gate wden_n GO we_reg end_n VDD VSS sg13g2_nand3_1
xwden WDEN wden_n VDD VSS sg13g2_inv_4

* OUTPUT LATCH ENABLE
* LE opens once the amplifiers have settled and closes with ACT, and never opens on a write.
* Its delay from SAE (about 1 ns at tt) covers the amplifier, the mux leg and the data line.
xsae_delay1 sae_d1 SAE VDD VSS sg13g2_dlygate4sd3_1
xsae_delay2 sae_d2 sae_d1 VDD VSS sg13g2_dlygate4sd3_1
xsae_late sae_late sae_d2 VDD VSS sg13g2_dlygate4sd1_1
xle_gate le_n sae_late ACT VDD VSS sg13g2_nand2_1
xle LE le_n VDD VSS sg13g2_inv_2
.ends
