sram32x8 checkerboard, 20 ns clock: all 32 words written, read, then the inverse

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Inputs change at the start of each 20 ns cycle and CLK rises 10 ns later.
* Cycles 0-31 write word k, 32-63 read word k-32, then the same with inverted data.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PULSE({vdd} 0 640n 50p 50p 640n 1280n)
va0 a0_s 0 PULSE(0 {vdd} 20n 50p 50p 19.95n 40n)
va1 a1_s 0 PULSE(0 {vdd} 40n 50p 50p 39.95n 80n)
va2 a2_s 0 PULSE(0 {vdd} 80n 50p 50p 79.95n 160n)
va3 a3_s 0 PULSE(0 {vdd} 160n 50p 50p 159.95n 320n)
va4 a4_s 0 PULSE(0 {vdd} 320n 50p 50p 319.95n 640n)
vpass pass_s 0 PULSE(0 {vdd} 1280n 50p 50p 1300n 2600n)
vtrim0 trim0_s 0 {vdd}
vtrim1 trim1_s 0 0

* Word data is A1 xor A0 (a physical checkerboard), inverted in the second pass.
xparity parity_s a0_s a1_s vdd_bench 0 sg13g2_xor2_1
xdata d_s parity_s pass_s vdd_bench 0 sg13g2_xor2_1

* CIRCUIT
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/sram32x8.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice

xdrivers clk_s en_s we_s a0_s a1_s a2_s a3_s a4_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s trim1_s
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
* The array starts as the inverse of what the first pass writes.
.param flip=1
.include $ROOT/benches/array_state.inc

* ANALYSIS
.options method=trap klu noopiter
.csparam vdd_level={vdd}
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.5n 2570n
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* MEASURES
* Each read cycle k is checked just before the next clock edge, at (k+1)*20 ns + 9 ns.
let step = 0.5e-9
let passed = 0
let checked = 0
let k = 0
while k < 128
  let address = k - 32 * floor(k / 32)
  let reading = floor(k / 32) - 2 * floor(k / 64)
  if reading > 0
    let a0 = address - 2 * floor(address / 2)
    let a1 = floor(address / 2) - 2 * floor(address / 4)
    let expect = abs(abs(a0 - a1) - floor(k / 64))
    let idx = floor(((k + 1) * 20e-9 + 9e-9) / step + 0.5)
    let bits = vector(8)
    let bits[0] = v(q0)[idx]
    let bits[1] = v(q1)[idx]
    let bits[2] = v(q2)[idx]
    let bits[3] = v(q3)[idx]
    let bits[4] = v(q4)[idx]
    let bits[5] = v(q5)[idx]
    let bits[6] = v(q6)[idx]
    let bits[7] = v(q7)[idx]
    let good = abs(bits - expect * vdd_level) lt 0.2 * vdd_level
    let passed = passed + mean(good) * 8
    let checked = checked + 8
  end
  let k = k + 1
end
echo "bits_checked = $&checked"
echo "bits_passed = $&passed"
.endc
.end
