sram32x8 checkerboard, 20 ns clock: all 32 words written, read, then the inverse

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Inputs change at the start of each 20 ns cycle and CLK rises 10 ns later.
* Cycles 0-31 write word k and 32-63 read word k-32, then 64-95 write the inverse and 96-127
* read it from word 31 down to word 0. A read of word 2r+1 half-selects word 2r, so the
* descending reads catch a disturb of the even columns and the ascending reads one of the odd.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PULSE({vdd} 0 640n 50p 50p 640n 1280n)
vtrim0 trim0_s 0 {vdd}
vtrim1 trim1_s 0 0

* Word data is A1 xor A0 (a physical checkerboard), inverted in the second pass.
* The address and data PWLs below are typed out by scripts/checkerboard_data.py.
va0 a0_s 0 PWL(0 {0*vdd}
+ 20n {0*vdd} 20.05n {1*vdd} 40n {1*vdd} 40.05n {0*vdd} 60n {0*vdd} 60.05n {1*vdd} 80n {1*vdd} 80.05n {0*vdd}
+ 100n {0*vdd} 100.05n {1*vdd} 120n {1*vdd} 120.05n {0*vdd} 140n {0*vdd} 140.05n {1*vdd} 160n {1*vdd} 160.05n {0*vdd}
+ 180n {0*vdd} 180.05n {1*vdd} 200n {1*vdd} 200.05n {0*vdd} 220n {0*vdd} 220.05n {1*vdd} 240n {1*vdd} 240.05n {0*vdd}
+ 260n {0*vdd} 260.05n {1*vdd} 280n {1*vdd} 280.05n {0*vdd} 300n {0*vdd} 300.05n {1*vdd} 320n {1*vdd} 320.05n {0*vdd}
+ 340n {0*vdd} 340.05n {1*vdd} 360n {1*vdd} 360.05n {0*vdd} 380n {0*vdd} 380.05n {1*vdd} 400n {1*vdd} 400.05n {0*vdd}
+ 420n {0*vdd} 420.05n {1*vdd} 440n {1*vdd} 440.05n {0*vdd} 460n {0*vdd} 460.05n {1*vdd} 480n {1*vdd} 480.05n {0*vdd}
+ 500n {0*vdd} 500.05n {1*vdd} 520n {1*vdd} 520.05n {0*vdd} 540n {0*vdd} 540.05n {1*vdd} 560n {1*vdd} 560.05n {0*vdd}
+ 580n {0*vdd} 580.05n {1*vdd} 600n {1*vdd} 600.05n {0*vdd} 620n {0*vdd} 620.05n {1*vdd} 640n {1*vdd} 640.05n {0*vdd}
+ 660n {0*vdd} 660.05n {1*vdd} 680n {1*vdd} 680.05n {0*vdd} 700n {0*vdd} 700.05n {1*vdd} 720n {1*vdd} 720.05n {0*vdd}
+ 740n {0*vdd} 740.05n {1*vdd} 760n {1*vdd} 760.05n {0*vdd} 780n {0*vdd} 780.05n {1*vdd} 800n {1*vdd} 800.05n {0*vdd}
+ 820n {0*vdd} 820.05n {1*vdd} 840n {1*vdd} 840.05n {0*vdd} 860n {0*vdd} 860.05n {1*vdd} 880n {1*vdd} 880.05n {0*vdd}
+ 900n {0*vdd} 900.05n {1*vdd} 920n {1*vdd} 920.05n {0*vdd} 940n {0*vdd} 940.05n {1*vdd} 960n {1*vdd} 960.05n {0*vdd}
+ 980n {0*vdd} 980.05n {1*vdd} 1000n {1*vdd} 1000.05n {0*vdd} 1020n {0*vdd} 1020.05n {1*vdd} 1040n {1*vdd} 1040.05n {0*vdd}
+ 1060n {0*vdd} 1060.05n {1*vdd} 1080n {1*vdd} 1080.05n {0*vdd} 1100n {0*vdd} 1100.05n {1*vdd} 1120n {1*vdd} 1120.05n {0*vdd}
+ 1140n {0*vdd} 1140.05n {1*vdd} 1160n {1*vdd} 1160.05n {0*vdd} 1180n {0*vdd} 1180.05n {1*vdd} 1200n {1*vdd} 1200.05n {0*vdd}
+ 1220n {0*vdd} 1220.05n {1*vdd} 1240n {1*vdd} 1240.05n {0*vdd} 1260n {0*vdd} 1260.05n {1*vdd} 1280n {1*vdd} 1280.05n {0*vdd}
+ 1300n {0*vdd} 1300.05n {1*vdd} 1320n {1*vdd} 1320.05n {0*vdd} 1340n {0*vdd} 1340.05n {1*vdd} 1360n {1*vdd} 1360.05n {0*vdd}
+ 1380n {0*vdd} 1380.05n {1*vdd} 1400n {1*vdd} 1400.05n {0*vdd} 1420n {0*vdd} 1420.05n {1*vdd} 1440n {1*vdd} 1440.05n {0*vdd}
+ 1460n {0*vdd} 1460.05n {1*vdd} 1480n {1*vdd} 1480.05n {0*vdd} 1500n {0*vdd} 1500.05n {1*vdd} 1520n {1*vdd} 1520.05n {0*vdd}
+ 1540n {0*vdd} 1540.05n {1*vdd} 1560n {1*vdd} 1560.05n {0*vdd} 1580n {0*vdd} 1580.05n {1*vdd} 1600n {1*vdd} 1600.05n {0*vdd}
+ 1620n {0*vdd} 1620.05n {1*vdd} 1640n {1*vdd} 1640.05n {0*vdd} 1660n {0*vdd} 1660.05n {1*vdd} 1680n {1*vdd} 1680.05n {0*vdd}
+ 1700n {0*vdd} 1700.05n {1*vdd} 1720n {1*vdd} 1720.05n {0*vdd} 1740n {0*vdd} 1740.05n {1*vdd} 1760n {1*vdd} 1760.05n {0*vdd}
+ 1780n {0*vdd} 1780.05n {1*vdd} 1800n {1*vdd} 1800.05n {0*vdd} 1820n {0*vdd} 1820.05n {1*vdd} 1840n {1*vdd} 1840.05n {0*vdd}
+ 1860n {0*vdd} 1860.05n {1*vdd} 1880n {1*vdd} 1880.05n {0*vdd} 1900n {0*vdd} 1900.05n {1*vdd} 1940n {1*vdd} 1940.05n {0*vdd}
+ 1960n {0*vdd} 1960.05n {1*vdd} 1980n {1*vdd} 1980.05n {0*vdd} 2000n {0*vdd} 2000.05n {1*vdd} 2020n {1*vdd} 2020.05n {0*vdd}
+ 2040n {0*vdd} 2040.05n {1*vdd} 2060n {1*vdd} 2060.05n {0*vdd} 2080n {0*vdd} 2080.05n {1*vdd} 2100n {1*vdd} 2100.05n {0*vdd}
+ 2120n {0*vdd} 2120.05n {1*vdd} 2140n {1*vdd} 2140.05n {0*vdd} 2160n {0*vdd} 2160.05n {1*vdd} 2180n {1*vdd} 2180.05n {0*vdd}
+ 2200n {0*vdd} 2200.05n {1*vdd} 2220n {1*vdd} 2220.05n {0*vdd} 2240n {0*vdd} 2240.05n {1*vdd} 2260n {1*vdd} 2260.05n {0*vdd}
+ 2280n {0*vdd} 2280.05n {1*vdd} 2300n {1*vdd} 2300.05n {0*vdd} 2320n {0*vdd} 2320.05n {1*vdd} 2340n {1*vdd} 2340.05n {0*vdd}
+ 2360n {0*vdd} 2360.05n {1*vdd} 2380n {1*vdd} 2380.05n {0*vdd} 2400n {0*vdd} 2400.05n {1*vdd} 2420n {1*vdd} 2420.05n {0*vdd}
+ 2440n {0*vdd} 2440.05n {1*vdd} 2460n {1*vdd} 2460.05n {0*vdd} 2480n {0*vdd} 2480.05n {1*vdd} 2500n {1*vdd} 2500.05n {0*vdd}
+ 2520n {0*vdd} 2520.05n {1*vdd} 2540n {1*vdd} 2540.05n {0*vdd})
va1 a1_s 0 PWL(0 {0*vdd}
+ 40n {0*vdd} 40.05n {1*vdd} 80n {1*vdd} 80.05n {0*vdd} 120n {0*vdd} 120.05n {1*vdd} 160n {1*vdd} 160.05n {0*vdd}
+ 200n {0*vdd} 200.05n {1*vdd} 240n {1*vdd} 240.05n {0*vdd} 280n {0*vdd} 280.05n {1*vdd} 320n {1*vdd} 320.05n {0*vdd}
+ 360n {0*vdd} 360.05n {1*vdd} 400n {1*vdd} 400.05n {0*vdd} 440n {0*vdd} 440.05n {1*vdd} 480n {1*vdd} 480.05n {0*vdd}
+ 520n {0*vdd} 520.05n {1*vdd} 560n {1*vdd} 560.05n {0*vdd} 600n {0*vdd} 600.05n {1*vdd} 640n {1*vdd} 640.05n {0*vdd}
+ 680n {0*vdd} 680.05n {1*vdd} 720n {1*vdd} 720.05n {0*vdd} 760n {0*vdd} 760.05n {1*vdd} 800n {1*vdd} 800.05n {0*vdd}
+ 840n {0*vdd} 840.05n {1*vdd} 880n {1*vdd} 880.05n {0*vdd} 920n {0*vdd} 920.05n {1*vdd} 960n {1*vdd} 960.05n {0*vdd}
+ 1000n {0*vdd} 1000.05n {1*vdd} 1040n {1*vdd} 1040.05n {0*vdd} 1080n {0*vdd} 1080.05n {1*vdd} 1120n {1*vdd} 1120.05n {0*vdd}
+ 1160n {0*vdd} 1160.05n {1*vdd} 1200n {1*vdd} 1200.05n {0*vdd} 1240n {0*vdd} 1240.05n {1*vdd} 1280n {1*vdd} 1280.05n {0*vdd}
+ 1320n {0*vdd} 1320.05n {1*vdd} 1360n {1*vdd} 1360.05n {0*vdd} 1400n {0*vdd} 1400.05n {1*vdd} 1440n {1*vdd} 1440.05n {0*vdd}
+ 1480n {0*vdd} 1480.05n {1*vdd} 1520n {1*vdd} 1520.05n {0*vdd} 1560n {0*vdd} 1560.05n {1*vdd} 1600n {1*vdd} 1600.05n {0*vdd}
+ 1640n {0*vdd} 1640.05n {1*vdd} 1680n {1*vdd} 1680.05n {0*vdd} 1720n {0*vdd} 1720.05n {1*vdd} 1760n {1*vdd} 1760.05n {0*vdd}
+ 1800n {0*vdd} 1800.05n {1*vdd} 1840n {1*vdd} 1840.05n {0*vdd} 1880n {0*vdd} 1880.05n {1*vdd} 1960n {1*vdd} 1960.05n {0*vdd}
+ 2000n {0*vdd} 2000.05n {1*vdd} 2040n {1*vdd} 2040.05n {0*vdd} 2080n {0*vdd} 2080.05n {1*vdd} 2120n {1*vdd} 2120.05n {0*vdd}
+ 2160n {0*vdd} 2160.05n {1*vdd} 2200n {1*vdd} 2200.05n {0*vdd} 2240n {0*vdd} 2240.05n {1*vdd} 2280n {1*vdd} 2280.05n {0*vdd}
+ 2320n {0*vdd} 2320.05n {1*vdd} 2360n {1*vdd} 2360.05n {0*vdd} 2400n {0*vdd} 2400.05n {1*vdd} 2440n {1*vdd} 2440.05n {0*vdd}
+ 2480n {0*vdd} 2480.05n {1*vdd} 2520n {1*vdd} 2520.05n {0*vdd})
va2 a2_s 0 PWL(0 {0*vdd}
+ 80n {0*vdd} 80.05n {1*vdd} 160n {1*vdd} 160.05n {0*vdd} 240n {0*vdd} 240.05n {1*vdd} 320n {1*vdd} 320.05n {0*vdd}
+ 400n {0*vdd} 400.05n {1*vdd} 480n {1*vdd} 480.05n {0*vdd} 560n {0*vdd} 560.05n {1*vdd} 640n {1*vdd} 640.05n {0*vdd}
+ 720n {0*vdd} 720.05n {1*vdd} 800n {1*vdd} 800.05n {0*vdd} 880n {0*vdd} 880.05n {1*vdd} 960n {1*vdd} 960.05n {0*vdd}
+ 1040n {0*vdd} 1040.05n {1*vdd} 1120n {1*vdd} 1120.05n {0*vdd} 1200n {0*vdd} 1200.05n {1*vdd} 1280n {1*vdd} 1280.05n {0*vdd}
+ 1360n {0*vdd} 1360.05n {1*vdd} 1440n {1*vdd} 1440.05n {0*vdd} 1520n {0*vdd} 1520.05n {1*vdd} 1600n {1*vdd} 1600.05n {0*vdd}
+ 1680n {0*vdd} 1680.05n {1*vdd} 1760n {1*vdd} 1760.05n {0*vdd} 1840n {0*vdd} 1840.05n {1*vdd} 2000n {1*vdd} 2000.05n {0*vdd}
+ 2080n {0*vdd} 2080.05n {1*vdd} 2160n {1*vdd} 2160.05n {0*vdd} 2240n {0*vdd} 2240.05n {1*vdd} 2320n {1*vdd} 2320.05n {0*vdd}
+ 2400n {0*vdd} 2400.05n {1*vdd} 2480n {1*vdd} 2480.05n {0*vdd})
va3 a3_s 0 PWL(0 {0*vdd}
+ 160n {0*vdd} 160.05n {1*vdd} 320n {1*vdd} 320.05n {0*vdd} 480n {0*vdd} 480.05n {1*vdd} 640n {1*vdd} 640.05n {0*vdd}
+ 800n {0*vdd} 800.05n {1*vdd} 960n {1*vdd} 960.05n {0*vdd} 1120n {0*vdd} 1120.05n {1*vdd} 1280n {1*vdd} 1280.05n {0*vdd}
+ 1440n {0*vdd} 1440.05n {1*vdd} 1600n {1*vdd} 1600.05n {0*vdd} 1760n {0*vdd} 1760.05n {1*vdd} 2080n {1*vdd} 2080.05n {0*vdd}
+ 2240n {0*vdd} 2240.05n {1*vdd} 2400n {1*vdd} 2400.05n {0*vdd})
va4 a4_s 0 PWL(0 {0*vdd}
+ 320n {0*vdd} 320.05n {1*vdd} 640n {1*vdd} 640.05n {0*vdd} 960n {0*vdd} 960.05n {1*vdd} 1280n {1*vdd} 1280.05n {0*vdd}
+ 1600n {0*vdd} 1600.05n {1*vdd} 2240n {1*vdd} 2240.05n {0*vdd})
vd d_s 0 PWL(0 {0*vdd}
+ 20n {0*vdd} 20.05n {1*vdd} 60n {1*vdd} 60.05n {0*vdd} 100n {0*vdd} 100.05n {1*vdd} 140n {1*vdd} 140.05n {0*vdd}
+ 180n {0*vdd} 180.05n {1*vdd} 220n {1*vdd} 220.05n {0*vdd} 260n {0*vdd} 260.05n {1*vdd} 300n {1*vdd} 300.05n {0*vdd}
+ 340n {0*vdd} 340.05n {1*vdd} 380n {1*vdd} 380.05n {0*vdd} 420n {0*vdd} 420.05n {1*vdd} 460n {1*vdd} 460.05n {0*vdd}
+ 500n {0*vdd} 500.05n {1*vdd} 540n {1*vdd} 540.05n {0*vdd} 580n {0*vdd} 580.05n {1*vdd} 620n {1*vdd} 620.05n {0*vdd}
+ 660n {0*vdd} 660.05n {1*vdd} 700n {1*vdd} 700.05n {0*vdd} 740n {0*vdd} 740.05n {1*vdd} 780n {1*vdd} 780.05n {0*vdd}
+ 820n {0*vdd} 820.05n {1*vdd} 860n {1*vdd} 860.05n {0*vdd} 900n {0*vdd} 900.05n {1*vdd} 940n {1*vdd} 940.05n {0*vdd}
+ 980n {0*vdd} 980.05n {1*vdd} 1020n {1*vdd} 1020.05n {0*vdd} 1060n {0*vdd} 1060.05n {1*vdd} 1100n {1*vdd} 1100.05n {0*vdd}
+ 1140n {0*vdd} 1140.05n {1*vdd} 1180n {1*vdd} 1180.05n {0*vdd} 1220n {0*vdd} 1220.05n {1*vdd} 1260n {1*vdd} 1260.05n {0*vdd}
+ 1280n {0*vdd} 1280.05n {1*vdd} 1300n {1*vdd} 1300.05n {0*vdd} 1340n {0*vdd} 1340.05n {1*vdd} 1380n {1*vdd} 1380.05n {0*vdd}
+ 1420n {0*vdd} 1420.05n {1*vdd} 1460n {1*vdd} 1460.05n {0*vdd} 1500n {0*vdd} 1500.05n {1*vdd} 1540n {1*vdd} 1540.05n {0*vdd}
+ 1580n {0*vdd} 1580.05n {1*vdd} 1620n {1*vdd} 1620.05n {0*vdd} 1660n {0*vdd} 1660.05n {1*vdd} 1700n {1*vdd} 1700.05n {0*vdd}
+ 1740n {0*vdd} 1740.05n {1*vdd} 1780n {1*vdd} 1780.05n {0*vdd} 1820n {0*vdd} 1820.05n {1*vdd} 1860n {1*vdd} 1860.05n {0*vdd}
+ 1900n {0*vdd} 1900.05n {1*vdd} 1940n {1*vdd} 1940.05n {0*vdd} 1980n {0*vdd} 1980.05n {1*vdd} 2020n {1*vdd} 2020.05n {0*vdd}
+ 2060n {0*vdd} 2060.05n {1*vdd} 2100n {1*vdd} 2100.05n {0*vdd} 2140n {0*vdd} 2140.05n {1*vdd} 2180n {1*vdd} 2180.05n {0*vdd}
+ 2220n {0*vdd} 2220.05n {1*vdd} 2260n {1*vdd} 2260.05n {0*vdd} 2300n {0*vdd} 2300.05n {1*vdd} 2340n {1*vdd} 2340.05n {0*vdd}
+ 2380n {0*vdd} 2380.05n {1*vdd} 2420n {1*vdd} 2420.05n {0*vdd} 2460n {0*vdd} 2460.05n {1*vdd} 2500n {1*vdd} 2500.05n {0*vdd}
+ 2540n {0*vdd} 2540.05n {1*vdd})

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
* Gear steps with reltol 5e-4: trapezoidal steps, and gear steps at the default reltol, stopped
* with "timestep too small" at one or more corners of this deck (doc/design_notes.rst).
.options method=gear klu noopiter abstol=1e-10 vntol=1e-5 reltol=5e-4
.csparam vdd_level={vdd}
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.5n 2570n
set run_complete = 1
let t_end = time[length(time) - 1]
if t_end < 2569.9e-9
  set run_complete = 0
end
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* MEASURES
* Each read cycle k is checked just before the next clock edge, at (k+1)*20 ns + 9 ns.
let step = 0.5e-9
let passed = 0
let checked = 0
let k = 0
while k < 128
  let address = k - 32 * floor(k / 32)
  if k >= 96
    let address = 31 - address
  end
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
* A transient that stopped early gives no figure.
if $run_complete = 0
  let passed = -1
end
echo "bits_checked = $&checked"
echo "bits_passed = $&passed"
.endc
.end
