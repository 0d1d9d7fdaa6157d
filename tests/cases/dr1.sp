* STIMULUS
* cycle 0 writes 55 to word 0, cycle 1 AA to word 1 (same row, partner columns),
* cycles 2 and 3 read both, cycle 4 writes 33 to word 1 while Q must hold AA,
* cycles 5 and 6 read word 1 and word 0 again.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PWL(0 {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0)
va0 a0_s 0 PWL(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 120n {vdd} 120.05n 0)
vlow low_s 0 0
vd0 d0_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0 80n 0 80.05n {vdd})
vd1 d1_s 0 PWL(0 0 20n 0 20.05n {vdd})
vd2 d2_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
vd3 d3_s 0 PWL(0 0 20n 0 20.05n {vdd} 80n {vdd} 80.05n 0)
vd4 d4_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0 80n 0 80.05n {vdd})
vd5 d5_s 0 PWL(0 0 20n 0 20.05n {vdd})
vd6 d6_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
vd7 d7_s 0 PWL(0 0 20n 0 20.05n {vdd} 80n {vdd} 80.05n 0)
vtrim0 trim0_s 0 {vdd}
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* CIRCUIT
xdrivers clk_s en_s we_s a0_s low_s low_s low_s low_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s trim0_s low_s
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
.param flip=0

* ANALYSIS
.options method=trap klu noopiter abstol=1e-10 vntol=1e-5 xmu=0.4
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.2n 150n
foreach cycle 2 3 4 5 6
  let when = ({$cycle} + 1) * 20e-9 + 9e-9
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(q{$bit}) at=$&when
    echo "Q cycle {$cycle} bit {$bit} = $&level"
  end
end
.endc
.end
