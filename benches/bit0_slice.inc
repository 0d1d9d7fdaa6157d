* Bit 0 of the macro: control, decoder, columns 0 and 1 and the output latch of bit 0.
* The other 14 columns are replaced by the gate and wire load that they put on the shared nets.
.subckt bit0_slice CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 TRIM0 TRIM1 VDD VDDA VSS
xcontrol CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 RA1 RA2 RA3 RA4 SEL SELB
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 PRE_N WLEN SAE WDEN LE VDD VSS control
xdecoder RA1 RA2 RA3 RA4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder
xcol0 bl0 blb0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SELB DR0 data0 VDD VDDA VSS VSS column
xcol1 bl1 blb1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE WDEN SEL DR0 data0 VDD VDDA VSS VSS column
cwire_data0 data0 VSS 6f
xout0 data0 LE Q0 VDD VSS dout

* LOAD OF THE OTHER 14 COLUMNS
* Gates from the gate charge of sg13_lv devices at tt (1.7 fF/um NMOS, 1.4 fF/um PMOS), plus
* the wire of the drawn slice as extracted: 1.6 fF a slice on each wordline, 1.5 on
* PRE_N, 1.2 on SAE, 1.5 on WDEN and 8.0 on its select line, 7 slices on SEL and 7 on SELB.
cgate_wl0 WL0 VSS 36.4f
cgate_wl1 WL1 VSS 36.4f
cgate_wl2 WL2 VSS 36.4f
cgate_wl3 WL3 VSS 36.4f
cgate_wl4 WL4 VSS 36.4f
cgate_wl5 WL5 VSS 36.4f
cgate_wl6 WL6 VSS 36.4f
cgate_wl7 WL7 VSS 36.4f
cgate_wl8 WL8 VSS 36.4f
cgate_wl9 WL9 VSS 36.4f
cgate_wl10 WL10 VSS 36.4f
cgate_wl11 WL11 VSS 36.4f
cgate_wl12 WL12 VSS 36.4f
cgate_wl13 WL13 VSS 36.4f
cgate_wl14 WL14 VSS 36.4f
cgate_wl15 WL15 VSS 36.4f
cgate_sae SAE VSS 34.3f
cgate_wden WDEN VSS 34f
cgate_pre PRE_N VSS 46.3f
cgate_sel SEL VSS 82f
cgate_selb SELB VSS 82f
cgate_le LE VSS 8f
.ends bit0_slice
