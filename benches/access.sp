sram32x8 read access time, clock edge to the last of 8 Q bits, both data polarities

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Inputs change at the start of each 20 ns cycle and CLK rises 10 ns later.
* cycle  0  1  2  3  4  5  6  7  8  9 10 11
* op     W  W  W  R  R  R  W  W  W  R  R  R
* word   0  1  2  1  2  0  0  1  2  1  2  0
* data  FF FF 00  .  .  . 00 00 FF  .  .  .
* Word 1 shares row 0 with word 0 in the partner columns. Reading it first leaves those
* latches at the new value of word 0, so Q can only move when the read of word 0 resolves.
* Cycle 5 gives the rising access and cycle 11 the falling one.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PWL(0 {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 180n {vdd} 180.05n 0)
va0 a0_s 0 PWL(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0
+ 140n 0 140.05n {vdd} 160n {vdd} 160.05n 0 180n 0 180.05n {vdd} 200n {vdd} 200.05n 0)
va1 a1_s 0 PWL(0 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0
+ 160n 0 160.05n {vdd} 180n {vdd} 180.05n 0 200n 0 200.05n {vdd} 220n {vdd} 220.05n 0)
vlow low_s 0 0
vd d_s 0 PWL(0 {vdd} 40n {vdd} 40.05n 0 160n 0 160.05n {vdd})
vtrim0 trim0_s 0 {vdd}
vtrim1 trim1_s 0 0

* CIRCUIT
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/sram32x8.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice

xdrivers clk_s en_s we_s a0_s a1_s low_s low_s low_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s trim1_s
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
* Damped trapezoidal steps stopped with too small a timestep at the CLK and WE pins at
* ff_1p32V_85C and fs_1p08V_85C, 85 C, so the deck takes the checkerboard's gear settings.
.options method=gear klu noopiter abstol=1e-10 vntol=1e-5 reltol=5e-4
.control
save v(CLK) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.2n 250n
set wr_singlescale
set wr_vecnames
wrdata access.txt v(CLK) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
