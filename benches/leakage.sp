sram32x8 standby leakage of the array, checkerboard and inverse, against a 6T array with the same periphery

* SUPPLIES
* Each array and the lone periphery have their own VDDA source.
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vdda_reference vdda_6t 0 {vdda}
vdda_stable vdda_6ts 0 {vdda}
vdd_reference vdd_6t 0 {vdd}
vdda_periphery vdda_p 0 {vdda}
vdd_periphery vdd_p 0 {vdd}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Standby from the start: EN low and the clock stopped. The data registers are set to 00 or
* FF directly (parameter data), so no access disturbs the middle nodes of the cell stacks.
.param flip=0 data=0
vclk clk_s 0 0
ven en_s 0 0
vwe we_s 0 0
vlow low_s 0 0
vtrim0 trim0_s 0 {vdd}

* CIRCUIT
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/sram32x8.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice

xdrivers clk_s en_s we_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s trim0_s low_s
+ CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
xsram CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 q0 q1 q2 q3 q4 q5 q6 q7 TRIM0 TRIM1
+ vdd_core vdda_core 0 sram32x8
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f

* 6T REFERENCE
* Two 6T arrays with the same periphery in standby (precharge on, amplifiers and drivers off),
* wordlines at VSS. xreference_stable holds bitcell6t_stable, sized to meet the read margin
* rows, and sets ratio_6t. xreference holds bitcell6t, the 8T core with one access device a
* side, which is not read-stable. It sets ratio_same_core.
.subckt column6t BL BLB PRE_N SAE WDEN SEL D DOUT VDD VDDA VSS
xcell0 BL BLB VSS q0 qb0 VDDA VSS VSS bitcell6t
xcell1 BL BLB VSS q1 qb1 VDDA VSS VSS bitcell6t
xcell2 BL BLB VSS q2 qb2 VDDA VSS VSS bitcell6t
xcell3 BL BLB VSS q3 qb3 VDDA VSS VSS bitcell6t
xcell4 BL BLB VSS q4 qb4 VDDA VSS VSS bitcell6t
xcell5 BL BLB VSS q5 qb5 VDDA VSS VSS bitcell6t
xcell6 BL BLB VSS q6 qb6 VDDA VSS VSS bitcell6t
xcell7 BL BLB VSS q7 qb7 VDDA VSS VSS bitcell6t
xcell8 BL BLB VSS q8 qb8 VDDA VSS VSS bitcell6t
xcell9 BL BLB VSS q9 qb9 VDDA VSS VSS bitcell6t
xcell10 BL BLB VSS q10 qb10 VDDA VSS VSS bitcell6t
xcell11 BL BLB VSS q11 qb11 VDDA VSS VSS bitcell6t
xcell12 BL BLB VSS q12 qb12 VDDA VSS VSS bitcell6t
xcell13 BL BLB VSS q13 qb13 VDDA VSS VSS bitcell6t
xcell14 BL BLB VSS q14 qb14 VDDA VSS VSS bitcell6t
xcell15 BL BLB VSS q15 qb15 VDDA VSS VSS bitcell6t
xprecharge BL BLB PRE_N VDDA precharge
xperiphery BL BLB SAE WDEN SEL D DOUT VDD VSS column_periphery
.ends column6t

.subckt reference6t D SEL SELB VDD VDDA VSS
xcol0 bl0 blb0 VSS VSS VSS SELB D data0 VDD VDDA VSS column6t
xcol1 bl1 blb1 VSS VSS VSS SEL D data0 VDD VDDA VSS column6t
xcol2 bl2 blb2 VSS VSS VSS SELB D data1 VDD VDDA VSS column6t
xcol3 bl3 blb3 VSS VSS VSS SEL D data1 VDD VDDA VSS column6t
xcol4 bl4 blb4 VSS VSS VSS SELB D data2 VDD VDDA VSS column6t
xcol5 bl5 blb5 VSS VSS VSS SEL D data2 VDD VDDA VSS column6t
xcol6 bl6 blb6 VSS VSS VSS SELB D data3 VDD VDDA VSS column6t
xcol7 bl7 blb7 VSS VSS VSS SEL D data3 VDD VDDA VSS column6t
xcol8 bl8 blb8 VSS VSS VSS SELB D data4 VDD VDDA VSS column6t
xcol9 bl9 blb9 VSS VSS VSS SEL D data4 VDD VDDA VSS column6t
xcol10 bl10 blb10 VSS VSS VSS SELB D data5 VDD VDDA VSS column6t
xcol11 bl11 blb11 VSS VSS VSS SEL D data5 VDD VDDA VSS column6t
xcol12 bl12 blb12 VSS VSS VSS SELB D data6 VDD VDDA VSS column6t
xcol13 bl13 blb13 VSS VSS VSS SEL D data6 VDD VDDA VSS column6t
xcol14 bl14 blb14 VSS VSS VSS SELB D data7 VDD VDDA VSS column6t
xcol15 bl15 blb15 VSS VSS VSS SEL D data7 VDD VDDA VSS column6t
.ends reference6t

* Column select and data as in the macro's registers.
vsel_6t sel_6t 0 0
vselb_6t selb_6t 0 {vdd}
vd_6t d_6t 0 {vdd*data}
xreference d_6t sel_6t selb_6t vdd_6t vdda_6t 0 reference6t

.subckt column6t_stable BL BLB PRE_N SAE WDEN SEL D DOUT VDD VDDA VSS
xcell0 BL BLB VSS q0 qb0 VDDA VSS VSS bitcell6t_stable
xcell1 BL BLB VSS q1 qb1 VDDA VSS VSS bitcell6t_stable
xcell2 BL BLB VSS q2 qb2 VDDA VSS VSS bitcell6t_stable
xcell3 BL BLB VSS q3 qb3 VDDA VSS VSS bitcell6t_stable
xcell4 BL BLB VSS q4 qb4 VDDA VSS VSS bitcell6t_stable
xcell5 BL BLB VSS q5 qb5 VDDA VSS VSS bitcell6t_stable
xcell6 BL BLB VSS q6 qb6 VDDA VSS VSS bitcell6t_stable
xcell7 BL BLB VSS q7 qb7 VDDA VSS VSS bitcell6t_stable
xcell8 BL BLB VSS q8 qb8 VDDA VSS VSS bitcell6t_stable
xcell9 BL BLB VSS q9 qb9 VDDA VSS VSS bitcell6t_stable
xcell10 BL BLB VSS q10 qb10 VDDA VSS VSS bitcell6t_stable
xcell11 BL BLB VSS q11 qb11 VDDA VSS VSS bitcell6t_stable
xcell12 BL BLB VSS q12 qb12 VDDA VSS VSS bitcell6t_stable
xcell13 BL BLB VSS q13 qb13 VDDA VSS VSS bitcell6t_stable
xcell14 BL BLB VSS q14 qb14 VDDA VSS VSS bitcell6t_stable
xcell15 BL BLB VSS q15 qb15 VDDA VSS VSS bitcell6t_stable
xprecharge BL BLB PRE_N VDDA precharge
xperiphery BL BLB SAE WDEN SEL D DOUT VDD VSS column_periphery
.ends column6t_stable

.subckt reference6t_stable D SEL SELB VDD VDDA VSS
xcol0 bl0 blb0 VSS VSS VSS SELB D data0 VDD VDDA VSS column6t_stable
xcol1 bl1 blb1 VSS VSS VSS SEL D data0 VDD VDDA VSS column6t_stable
xcol2 bl2 blb2 VSS VSS VSS SELB D data1 VDD VDDA VSS column6t_stable
xcol3 bl3 blb3 VSS VSS VSS SEL D data1 VDD VDDA VSS column6t_stable
xcol4 bl4 blb4 VSS VSS VSS SELB D data2 VDD VDDA VSS column6t_stable
xcol5 bl5 blb5 VSS VSS VSS SEL D data2 VDD VDDA VSS column6t_stable
xcol6 bl6 blb6 VSS VSS VSS SELB D data3 VDD VDDA VSS column6t_stable
xcol7 bl7 blb7 VSS VSS VSS SEL D data3 VDD VDDA VSS column6t_stable
xcol8 bl8 blb8 VSS VSS VSS SELB D data4 VDD VDDA VSS column6t_stable
xcol9 bl9 blb9 VSS VSS VSS SEL D data4 VDD VDDA VSS column6t_stable
xcol10 bl10 blb10 VSS VSS VSS SELB D data5 VDD VDDA VSS column6t_stable
xcol11 bl11 blb11 VSS VSS VSS SEL D data5 VDD VDDA VSS column6t_stable
xcol12 bl12 blb12 VSS VSS VSS SELB D data6 VDD VDDA VSS column6t_stable
xcol13 bl13 blb13 VSS VSS VSS SEL D data6 VDD VDDA VSS column6t_stable
xcol14 bl14 blb14 VSS VSS VSS SELB D data7 VDD VDDA VSS column6t_stable
xcol15 bl15 blb15 VSS VSS VSS SEL D data7 VDD VDDA VSS column6t_stable
.ends reference6t_stable
xreference_stable d_6t sel_6t selb_6t vdd_6t vdda_6ts 0 reference6t_stable
.include $ROOT/benches/reference_stable_state.inc

* PERIPHERY ALONE
* The 16 column peripheries without cells, in the same standby state, for the periphery share.
.subckt periphery16 D SEL SELB VDD VDDA VSS
xpre0 bl0 blb0 VSS VDDA precharge
xp0 bl0 blb0 VSS VSS SELB D data0 VDD VSS column_periphery
xpre1 bl1 blb1 VSS VDDA precharge
xp1 bl1 blb1 VSS VSS SEL D data0 VDD VSS column_periphery
xpre2 bl2 blb2 VSS VDDA precharge
xp2 bl2 blb2 VSS VSS SELB D data1 VDD VSS column_periphery
xpre3 bl3 blb3 VSS VDDA precharge
xp3 bl3 blb3 VSS VSS SEL D data1 VDD VSS column_periphery
xpre4 bl4 blb4 VSS VDDA precharge
xp4 bl4 blb4 VSS VSS SELB D data2 VDD VSS column_periphery
xpre5 bl5 blb5 VSS VDDA precharge
xp5 bl5 blb5 VSS VSS SEL D data2 VDD VSS column_periphery
xpre6 bl6 blb6 VSS VDDA precharge
xp6 bl6 blb6 VSS VSS SELB D data3 VDD VSS column_periphery
xpre7 bl7 blb7 VSS VDDA precharge
xp7 bl7 blb7 VSS VSS SEL D data3 VDD VSS column_periphery
xpre8 bl8 blb8 VSS VDDA precharge
xp8 bl8 blb8 VSS VSS SELB D data4 VDD VSS column_periphery
xpre9 bl9 blb9 VSS VDDA precharge
xp9 bl9 blb9 VSS VSS SEL D data4 VDD VSS column_periphery
xpre10 bl10 blb10 VSS VDDA precharge
xp10 bl10 blb10 VSS VSS SELB D data5 VDD VSS column_periphery
xpre11 bl11 blb11 VSS VDDA precharge
xp11 bl11 blb11 VSS VSS SEL D data5 VDD VSS column_periphery
xpre12 bl12 blb12 VSS VDDA precharge
xp12 bl12 blb12 VSS VSS SELB D data6 VDD VSS column_periphery
xpre13 bl13 blb13 VSS VDDA precharge
xp13 bl13 blb13 VSS VSS SEL D data6 VDD VSS column_periphery
xpre14 bl14 blb14 VSS VDDA precharge
xp14 bl14 blb14 VSS VSS SELB D data7 VDD VSS column_periphery
xpre15 bl15 blb15 VSS VDDA precharge
xp15 bl15 blb15 VSS VSS SEL D data7 VDD VSS column_periphery
.ends periphery16
xperiphery d_6t sel_6t selb_6t vdd_p vdda_p 0 periphery16

* START STATE
.include $ROOT/benches/array_state.inc
.include $ROOT/benches/reference_state.inc
.ic v(xsram.xcontrol.xreg_d0.net5)={vdd*data} v(xsram.xcontrol.xreg_d1.net5)={vdd*data}
.ic v(xsram.xcontrol.xreg_d2.net5)={vdd*data} v(xsram.xcontrol.xreg_d3.net5)={vdd*data}
.ic v(xsram.xcontrol.xreg_d4.net5)={vdd*data} v(xsram.xcontrol.xreg_d5.net5)={vdd*data}
.ic v(xsram.xcontrol.xreg_d6.net5)={vdd*data} v(xsram.xcontrol.xreg_d7.net5)={vdd*data}

* ANALYSIS
* The middle node of each access stack settles by leakage alone, so the run starts from the
* operating point, where it is at its balance. The settling after a write is taken by the
* standby bench. Runs: checkerboard with the registers at 00, at FF, then the inverse at 00.
.options method=trap klu noopiter cshunt=1e-17
.csparam vdda_level={vdda}
.control
* Figures are carried between runs in variables, since each run's vectors stay in its own plot.
set i_worst = 0
set split_worst = 10
let run = 0
while run < 3
  if run = 1
    alterparam data=1
    reset
  end
  if run = 2
    alterparam data=0
    alterparam flip=1
    reset
  end
  save i(vdda_macro) i(vdda_reference) i(vdda_stable) i(vdda_periphery)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xsram.xcol{$c}.q{$r}) v(xsram.xcol{$c}.qb{$r})
    end
  end
  tran 100n 20u
  meas tran i_late avg i(vdda_macro) from=18u to=20u
  meas tran i_mid avg i(vdda_macro) from=9u to=11u
  meas tran i_6t avg i(vdda_stable) from=18u to=20u
  meas tran i_same_core avg i(vdda_reference) from=18u to=20u
  meas tran i_periph avg i(vdda_periphery) from=18u to=20u
  let split = 10
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let cell = abs(v(xsram.xcol{$c}.q{$r}) - v(xsram.xcol{$c}.qb{$r}))
      let last = cell[length(cell) - 1]
      if last < split
        let split = last
      end
    end
  end
  let i_array = -i_late
  let drift = 100 * abs(i_late - i_mid) / abs(i_late)
  echo "run $&run: array $&i_array A, 6T $&i_6t A, periphery $&i_periph A, drift $&drift %, split $&split V"
  if run = 0
    let ratio = i_late / i_6t
    let ratio_same = i_late / i_same_core
    set ratio_same_text = "$&ratio_same"
    let share = i_periph / i_late
    set ratio_text = "$&ratio"
    set share_text = "$&share"
  end
  if i_array > $i_worst
    set i_worst = "$&i_array"
  end
  if split < $split_worst
    set split_worst = "$&split"
  end
  let run = run + 1
end

* MEASURES
* No figure unless every cell kept its state (split above 0.9 VDDA).
echo "min_cell_split_v = $split_worst"
let split_ratio = $split_worst / vdda_level
if split_ratio > 0.9
  let i_array_ua = $i_worst * 1e6
  echo "i_array_ua = $&i_array_ua"
  echo "ratio_6t = $ratio_text"
  echo "ratio_same_core = $ratio_same_text"
  echo "periphery_share = $share_text"
end
.endc
.end
