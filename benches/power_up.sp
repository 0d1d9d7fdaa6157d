control and decoder power-up, clock running and stopped, and with the timing latch set

* SUPPLIES
* Passes 1 and 2 have no .ic that acts: the state after the ramp is what the latches power up in.
* The ramp starts at 0 V so the operating point sets no latch. Pass 3 starts at full supply
* (powered = 1) with the timing latch set.
.param ramp = 0.5u
.param powered = 0
VDD vdd 0 PWL(0 {vdd * powered} {ramp} {vdd})

* STIMULUS
* The clock runs at 20 ns in the first pass and is held low in the second. Its driver sits on the
* ramped supply so that its swing follows VDD, as it would on the chip.
.param clock_on = 1
VCLK clk_source 0 PULSE(0 {vdd * clock_on} 10n 100p 100p 9.9n 20n)
RCLK clk_source clk_drive 2k
xclock_driver clk clk_drive vdd 0 sg13g2_buf_2
REN en 0 2k
RWE we 0 2k
RA0 a0 vdd 2k
RA1 a1 vdd 2k
RA2 a2 0 2k
RA3 a3 vdd 2k
RA4 a4 0 2k
RD0 d0 0 2k
RD1 d1 vdd 2k
RD2 d2 0 2k
RD3 d3 vdd 2k
RD4 d4 0 2k
RD5 d5 vdd 2k
RD6 d6 0 2k
RD7 d7 vdd 2k
RTRIM0 trim0 vdd 2k
RTRIM1 trim1 0 2k

* CIRCUIT
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
xcontrol clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 ra1 ra2 ra3 ra4 sel selb
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 pre_n wlen sae wden le vdd 0 control
xdecoder ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder

* LOADS
* Gate estimates: 64 access gates of 0.3 fF on each wordline, 3 fF of precharge gate per
* column on PRE_N, 2 fF per mux leg on SAE, WDEN, SEL and SELB, and two write drivers on each
* data register, with 10 fF of wire on the shared nets. The wire of the 16 drawn slices is
* added as extracted: 1.6 fF a slice on each wordline, 1.5 on PRE_N, 1.2 on SAE,
* 1.5 on WDEN and 8.0 on the select line.
Cgate0 wl0 0 44.8f
Cgate1 wl1 0 44.8f
Cgate2 wl2 0 44.8f
Cgate3 wl3 0 44.8f
Cgate4 wl4 0 44.8f
Cgate5 wl5 0 44.8f
Cgate6 wl6 0 44.8f
Cgate7 wl7 0 44.8f
Cgate8 wl8 0 44.8f
Cgate9 wl9 0 44.8f
Cgate10 wl10 0 44.8f
Cgate11 wl11 0 44.8f
Cgate12 wl12 0 44.8f
Cgate13 wl13 0 44.8f
Cgate14 wl14 0 44.8f
Cgate15 wl15 0 44.8f
Cpre pre_n 0 82.3f
Csae sae 0 61.2f
Cwden wden 0 66f
Csel sel 0 90f
Cselb selb 0 90f
Cle le 0 26f
Cdr0 dr0 0 5f
Cdr1 dr1 0 5f
Cdr2 dr2 0 5f
Cdr3 dr3 0 5f
Cdr4 dr4 0 5f
Cdr5 dr5 0 5f
Cdr6 dr6 0 5f
Cdr7 dr7 0 5f

* LATCH SET
* Slave node net5 of the kit register holds ACT and net2 its inverse. GO is held low through the
* operating point, so the chain starts at rest as if the latch had just come up set.
.ic v(xcontrol.xlatch.net5)={vdd * powered} v(xcontrol.xlatch.net2)=0 v(xcontrol.GO)=0

* ANALYSIS
* The run ends 250 ns after the supply passes 90 %.
.options method=gear reltol=1e-4
.tran 1n 0.7u
.csparam supply_90 = {0.9 * vdd}
.csparam pre_on = {0.1 * vdd}

* MEASURES
.control
save vdd clk pre_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
let worst = -1
let ok = 1
* alterparam and reset keep the mismatch draw, so both passes see the same sample.
foreach pass 1 2
  if $pass eq 2
    alterparam clock_on = 0
    reset
  end
  run
  rusage time
  meas tran supply_up when v(vdd)=$&supply_90 rise=1
  let from_time = supply_up
  let pass_peak = -1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran peak max v(wl$row) from=$&from_time to=0.7u
    if peak > pass_peak
      let pass_peak = peak
    end
  end
  meas tran pre_n_end find v(pre_n) at=0.69u
  meas tran clock_peak max v(clk) from=$&from_time to=0.7u
  if $pass eq 1
    if clock_peak < $&supply_90
      echo "pass 1: the clock did not run"
      let ok = 0
    end
  else
    if clock_peak > $&pre_on
      echo "pass 2: the clock did not stop"
      let ok = 0
    end
  end
  echo "pass $pass: highest wordline $&pass_peak V, PRE_N at the end $&pre_n_end V"
  if pre_n_end > $&pre_on
    echo "pass $pass: precharge still off at the end of the run"
    let ok = 0
  end
  if pass_peak > worst
    let worst = pass_peak
  end
end
if ok
  let wl_max_mv = 1000 * worst
  print wl_max_mv
end

* PASS 3
* The latch starts set at full supply with the clock stopped. The time to clear runs from the
* start until PRE_N and every wordline have fallen below 10 % of VDD for the last time.
* noopiter: the operating point with the latch set gave NaN in 1 of 4 samples at ss_1p08V_m20C
* without it (doc/design_notes.rst).
alterparam powered = 1
reset
option noopiter
tran 0.02n 100n
let t_end = time[length(time) - 1]
meas tran pre_n_start find v(pre_n) at=0
meas tran pre_n_last find v(pre_n) at=99n
let cleared = 0
if t_end > 99.9e-9
  if pre_n_start > $&supply_90
    if pre_n_last < $&pre_on
      let cleared = 1
    end
  end
end
if cleared = 0
  echo "pass 3: the run stopped early, the latch did not start set or PRE_N stayed high"
end
meas tran t_clear when v(pre_n)=$&pre_on fall=LAST
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(wl$row)
  meas tran wl_last find v(wl$row) at=99n
  if wl_last > $&pre_on
    echo "pass 3: wordline $row still high at the end of the run"
    let cleared = 0
  end
  if peak > $&pre_on
    meas tran t_wl when v(wl$row)=$&pre_on fall=LAST
    echo "pass 3: wordline $row rose to $&peak V and fell at $&t_wl s"
    if t_wl > t_clear
      let t_clear = t_wl
    end
  end
end
if cleared
  let clear_ns = t_clear * 1e9
  print clear_ns
end
.endc
.end
