sram32x8 active power at 50 MHz, alternating write and read

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Even cycles write a word of row k with 55 (row even) or AA (row odd), odd cycles read it
* back. A0 is 1 in rows 2, 3, 6 and 7, so both columns of each bit are written and read with
* both data values.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PULSE({vdd} 0 20n 50p 50p 19.95n 40n)
vlow low_s 0 0
va0 a0_s 0 PULSE(0 {vdd} 80n 50p 50p 79.95n 160n)
va1 a1_s 0 PULSE(0 {vdd} 40n 50p 50p 39.95n 80n)
va2 a2_s 0 PULSE(0 {vdd} 80n 50p 50p 79.95n 160n)
va3 a3_s 0 PULSE(0 {vdd} 160n 50p 50p 159.95n 320n)
vdodd dodd_s 0 PULSE(0 {vdd} 40n 50p 50p 39.95n 80n)
vdeven deven_s 0 PULSE({vdd} 0 40n 50p 50p 39.95n 80n)
vtrim0 trim0_s 0 {vdd}

* CIRCUIT
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/sram32x8.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice

xdrivers clk_s en_s we_s a0_s a1_s a2_s a3_s low_s deven_s dodd_s deven_s dodd_s deven_s dodd_s deven_s dodd_s
+ trim0_s low_s CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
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
.options method=trap klu noopiter abstol=1e-10 vntol=1e-5 xmu=0.4
.csparam vdd_level={vdd}
.csparam vdda_level={vdda}
.control
save i(vdd_macro) i(vdda_macro) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.2n 330n

* MEASURES
* Power over cycles 2 to 15 (40 ns to 320 ns), seven writes and seven reads.
meas tran i_vdd avg i(vdd_macro) from=40n to=320n
meas tran i_vdda avg i(vdda_macro) from=40n to=320n
* Every read is checked on all 8 bits, 1 ns before the next clock edge. Bits 0, 2, 4 and 6
* read 1 in even rows and bits 1, 3, 5 and 7 in odd rows.
let good = 0
let k = 1
while k < 16
  let when = (k + 1) * 20e-9 + 9e-9
  let row = floor(k / 2)
  let odd_row = row - 2 * floor(row / 2)
  let bits_right = 0
  foreach b 0 1 2 3 4 5 6 7
    meas tran q_bit find v(q$b) at=$&when
    let expect = abs(odd_row - 1 + $b - 2 * floor($b / 2))
    if abs(q_bit - expect * vdd_level) < 0.2 * vdd_level
      let bits_right = bits_right + 1
    end
  end
  if bits_right = 8
    let good = good + 1
  end
  let k = k + 2
end
let t_end = time[length(time) - 1]
if t_end < 329.9e-9
  let good = 0
end
echo "reads_correct = $&good"
* No figure unless all eight reads returned their data.
if good = 8
  let p_active_uw = -(vdd_level * i_vdd + vdda_level * i_vdda) * 1e6
  echo "p_active_uw = $&p_active_uw"
end
.endc
.end
