sram32x8 bitline split at sense enable and write window of bit 0, per cell, with mismatch

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* cycle 0 writes FF over word 0 (row 0, holding 00) and cycle 1 writes 00 over word 2
* (row 1, holding FF), so both cells of column 0 must flip inside the END_TAP window.
* Cycles 2 and 3 read words 4 and 5 (row 2, 00 and FF), so columns 0 and 1 each discharge
* one bitline.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PWL(0 {vdd} 40n {vdd} 40.05n 0)
va0 a0_s 0 PWL(0 0 60n 0 60.05n {vdd})
va1 a1_s 0 PWL(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0)
va2 a2_s 0 PWL(0 0 40n 0 40.05n {vdd})
vd d_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
vlow low_s 0 0
vtrim0 trim0_s 0 {vdd}

* CIRCUIT
* Bit 0 of the macro: control, decoder, columns 0 and 1 and the output latch of bit 0.
* The other 14 columns are replaced by the gate load that they put on the shared nets.
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice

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
* estimates from the gate charge of sg13_lv devices at tt, 1.7 fF/um NMOS and 1.4 fF/um PMOS
cgate_wl0 WL0 VSS 14f
cgate_wl1 WL1 VSS 14f
cgate_wl2 WL2 VSS 14f
cgate_wl3 WL3 VSS 14f
cgate_wl4 WL4 VSS 14f
cgate_wl5 WL5 VSS 14f
cgate_wl6 WL6 VSS 14f
cgate_wl7 WL7 VSS 14f
cgate_wl8 WL8 VSS 14f
cgate_wl9 WL9 VSS 14f
cgate_wl10 WL10 VSS 14f
cgate_wl11 WL11 VSS 14f
cgate_wl12 WL12 VSS 14f
cgate_wl13 WL13 VSS 14f
cgate_wl14 WL14 VSS 14f
cgate_wl15 WL15 VSS 14f
cgate_sae SAE VSS 17.5f
cgate_wden WDEN VSS 13f
cgate_pre PRE_N VSS 25f
cgate_sel SEL VSS 26f
cgate_selb SELB VSS 26f
cgate_le LE VSS 8f
.ends bit0_slice

xdrivers clk_s en_s we_s a0_s a1_s a2_s low_s low_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s low_s
+ CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
xslice CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 q0 TRIM0 TRIM1 vdd_core vdda_core 0 bit0_slice
cq0 q0 0 10f

* START STATE
.param flip=0
.include $ROOT/benches/slice_state.inc

* ANALYSIS
* Gear steps: trapezoidal steps stopped with "timestep too small" in 2 of 120 samples
* (doc/design_notes.rst).
.options method=gear klu noopiter abstol=1e-10 vntol=1e-5
.csparam vdd_level={vdd}
.csparam vdda_level={vdda}
.control
foreach c 0 1
  save v(xslice.bl{$c}) v(xslice.blb{$c}) v(xslice.xcol{$c}.xperiphery.sae_col)
  save v(xslice.xcol{$c}.q0) v(xslice.xcol{$c}.qb0) v(xslice.xcol{$c}.q1) v(xslice.xcol{$c}.qb1)
end
tran 0.2n 80n

* MEASURES
* Split at the 50 % point of each column's own SAE_COL: even columns in cycle 2, odd in cycle 3.
* A column counts as fired only if its SAE_COL rose within 10 ns of its read's clock edge.
let half = vdd_level / 2
let split_min = vdda_level
let fired = 0
foreach c 0
  meas tran t_sae when v(xslice.xcol{$c}.xperiphery.sae_col)=$&half rise=1 td=50n
  let diff = v(xslice.blb{$c}) - v(xslice.bl{$c})
  meas tran split find diff at=$&t_sae
  if t_sae > 50e-9 and t_sae < 50e-9 + 10e-9
    let fired = fired + 1
  end
  if split < split_min
    let split_min = split
  end
end
foreach c 1
  meas tran t_sae when v(xslice.xcol{$c}.xperiphery.sae_col)=$&half rise=1 td=70n
  let diff = v(xslice.bl{$c}) - v(xslice.blb{$c})
  meas tran split find diff at=$&t_sae
  if t_sae > 70e-9 and t_sae < 70e-9 + 10e-9
    let fired = fired + 1
  end
  if split < split_min
    let split_min = split
  end
end

* A written cell counts once it holds the new data by more than half of VDDA.
let flipped = 0
foreach c 0
  let now1 = v(xslice.xcol{$c}.q0) - v(xslice.xcol{$c}.qb0)
  let now0 = v(xslice.xcol{$c}.qb1) - v(xslice.xcol{$c}.q1)
  if now1[length(now1) - 1] > 0.5 * vdda_level
    let flipped = flipped + 1
  end
  if now0[length(now0) - 1] > 0.5 * vdda_level
    let flipped = flipped + 1
  end
end
* A transient that stopped early gives no figure.
let t_end = time[length(time) - 1]
if t_end < 79.9e-9
  let fired = 0
  let flipped = -1
end
echo "cells_flipped = $&flipped"
if fired = 2
  let min_split_mv = split_min * 1000
  echo "min_split_mv = $&min_split_mv"
end
.endc
.end
