sram32x8 bitline split at sense enable and write window, per cell, with mismatch

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* cycle 0 writes FF over word 0 (row 0, holding 00) and cycle 1 writes 00 over word 2
* (row 1, holding FF): 16 cells must flip inside the END_TAP window. Cycles 2 and 3 read
* words 4 and 5 (row 2, 00 and FF), so each of the 16 columns discharges one bitline.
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
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/sram32x8.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice

xdrivers clk_s en_s we_s a0_s a1_s a2_s low_s low_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s low_s
+ CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
xsram CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 q0 q1 q2 q3 q4 q5 q6 q7 TRIM0 TRIM1
+ vdd_core vdda_core 0 sram32x8

* OUTPUT LOAD
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f

* START STATE
.param flip=0
.include $ROOT/benches/array_state.inc

* ANALYSIS
.options method=gear klu noopiter
.csparam vdd_level={vdd}
.csparam vdda_level={vdda}
.control
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xsram.bl{$c}) v(xsram.blb{$c}) v(xsram.xcol{$c}.xperiphery.sae_col)
  save v(xsram.xcol{$c}.q0) v(xsram.xcol{$c}.qb0) v(xsram.xcol{$c}.q1) v(xsram.xcol{$c}.qb1)
end
tran 20p 80n

* MEASURES
* Split at the 50 % point of each column's own SAE_COL: even columns in cycle 2, odd in cycle 3.
let half = vdd_level / 2
let split_min = vdda_level
let fired = 0
foreach c 0 2 4 6 8 10 12 14
  meas tran t_sae when v(xsram.xcol{$c}.xperiphery.sae_col)=$&half rise=1 td=50n
  let diff = v(xsram.blb{$c}) - v(xsram.bl{$c})
  meas tran split find diff at=$&t_sae
  let fired = fired + 1
  if split < split_min
    let split_min = split
  end
end
foreach c 1 3 5 7 9 11 13 15
  meas tran t_sae when v(xsram.xcol{$c}.xperiphery.sae_col)=$&half rise=1 td=70n
  let diff = v(xsram.bl{$c}) - v(xsram.blb{$c})
  meas tran split find diff at=$&t_sae
  let fired = fired + 1
  if split < split_min
    let split_min = split
  end
end

* A written cell counts once it holds the new data by more than half of VDDA.
let flipped = 0
foreach c 0 2 4 6 8 10 12 14
  let now1 = v(xsram.xcol{$c}.q0) - v(xsram.xcol{$c}.qb0)
  let now0 = v(xsram.xcol{$c}.qb1) - v(xsram.xcol{$c}.q1)
  if now1[length(now1) - 1] > 0.5 * vdda_level
    let flipped = flipped + 1
  end
  if now0[length(now0) - 1] > 0.5 * vdda_level
    let flipped = flipped + 1
  end
end
echo "cells_flipped = $&flipped"
if fired = 16
  let min_split_mv = split_min * 1000
  echo "min_split_mv = $&min_split_mv"
end
.endc
.end
