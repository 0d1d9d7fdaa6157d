sram32x8 row decoder and column enables over all 32 addresses, writes and reads

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Cycle 2k writes word k and cycle 2k + 1 reads it, for k = 0 to 31. The address counts up
* every two cycles, so every row and column is selected in both kinds of access and every
* address bit changes in both directions.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PULSE({vdd} 0 20n 50p 50p 19.95n 40n)
va0 a0_s 0 PULSE(0 {vdd} 40n 50p 50p 39.95n 80n)
va1 a1_s 0 PULSE(0 {vdd} 80n 50p 50p 79.95n 160n)
va2 a2_s 0 PULSE(0 {vdd} 160n 50p 50p 159.95n 320n)
va3 a3_s 0 PULSE(0 {vdd} 320n 50p 50p 319.95n 640n)
va4 a4_s 0 PULSE(0 {vdd} 640n 50p 50p 639.95n 1280n)
vd d_s 0 PULSE(0 {vdd} 80n 50p 50p 79.95n 160n)
vtrim0 trim0_s 0 {vdd}
vlow low_s 0 0

* CIRCUIT
* Control and decoder, with the periphery of columns 0 (on SELB) and 1 (on SEL) and the output
* latch of bit 0. No cells, so the bench runs in about a minute.
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice

xdrivers clk_s en_s we_s a0_s a1_s a2_s a3_s a4_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s low_s
+ CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
xcontrol CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 ra1 ra2 ra3 ra4 sel selb
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 pre_n wlen sae wden le vdd_core 0 control
xdecoder ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_core 0 decoder
xpre0 bl0 blb0 pre_n vdda_core precharge
xleg0 bl0 blb0 sae wden selb dr0 data0 vdd_core 0 column_periphery
xpre1 bl1 blb1 pre_n vdda_core precharge
xleg1 bl1 blb1 sae wden sel dr0 data0 vdd_core 0 column_periphery
cwire_data0 data0 0 6f
xout0 data0 le q0 vdd_core 0 dout
cq0 q0 0 10f

* LOADS
* Bitlines with the wire of the drawn slice, as extracted. Each wordline carries the
* access gates of all 16 columns and 16 slices of wordline wire (1.6 fF each), and the shared
* nets the gate load of the other 14 columns as in the bit-0 slice, with the extracted wire of
* all 16 slices (PRE_N 1.5, SAE 1.2, WDEN 1.5 and the select line 8.0 fF a slice).
cwire_bl0 bl0 0 15.5f
cwire_blb0 blb0 0 15.5f
cwire_bl1 bl1 0 15.5f
cwire_blb1 blb1 0 15.5f
cgate_wl0 wl0 0 41.6f
cgate_wl1 wl1 0 41.6f
cgate_wl2 wl2 0 41.6f
cgate_wl3 wl3 0 41.6f
cgate_wl4 wl4 0 41.6f
cgate_wl5 wl5 0 41.6f
cgate_wl6 wl6 0 41.6f
cgate_wl7 wl7 0 41.6f
cgate_wl8 wl8 0 41.6f
cgate_wl9 wl9 0 41.6f
cgate_wl10 wl10 0 41.6f
cgate_wl11 wl11 0 41.6f
cgate_wl12 wl12 0 41.6f
cgate_wl13 wl13 0 41.6f
cgate_wl14 wl14 0 41.6f
cgate_wl15 wl15 0 41.6f
cgate_sae sae 0 36.7f
cgate_wden wden 0 37f
cgate_pre pre_n 0 49.3f
cgate_sel sel 0 90f
cgate_selb selb 0 90f
cgate_le le 0 8f

* ANALYSIS
* Gear steps at reltol 5e-4, as in the checkerboard: gear steps at the default reltol stopped
* with "timestep too small" at tt, and damped trapezoidal steps at ff (doc/design_notes.rst).
.options method=gear klu noopiter abstol=1e-10 vntol=1e-5 reltol=5e-4
.csparam vdd_level={vdd}
.control
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11)
save v(wl12) v(wl13) v(wl14) v(wl15)
save v(xleg0.sae_col) v(xleg0.wden_col) v(xleg1.sae_col) v(xleg1.wden_col)
tran 0.1n 1290n
set run_complete = 1
let t_end = time[length(time) - 1]
if t_end < 1289.9e-9
  set run_complete = 0
end
linearize

* CYCLES
* Each cycle is judged from its input change to the next, 10 ns either side of its clock edge.
* The selected wordline and the selected column's enable must pass 90 % of VDD, and every other
* wordline and enable is taken into the figure.
let step = 0.1e-9
let off_peak = 0
let missed = 0
let k = 0
while k < 64
  let word = floor(k / 2)
  let writing = 1 - (k - 2 * floor(k / 2))
  let column = word - 2 * floor(word / 2)
  let row = floor(word / 2)
  let first = floor(k * 20e-9 / step + 0.5)
  let last = floor((k + 1) * 20e-9 / step + 0.5) - 1
  let r = 0
  while r < 16
    let wire = v(wl{$&r})
    let peak = vecmax(wire[first,last])
    if r = row
      if peak < 0.9 * vdd_level
        let missed = missed + 1
      end
    else
      if peak > off_peak
        let off_peak = peak
      end
    end
    let r = r + 1
  end
  foreach c 0 1
    let sae_peak = vecmax(v(xleg{$c}.sae_col)[first,last])
    let wden_peak = vecmax(v(xleg{$c}.wden_col)[first,last])
    let chosen = (column = $c)
    if chosen and writing
      if wden_peak < 0.9 * vdd_level
        let missed = missed + 1
      end
    else
      if wden_peak > off_peak
        let off_peak = wden_peak
      end
    end
    if chosen and not writing
      if sae_peak < 0.9 * vdd_level
        let missed = missed + 1
      end
    else
      if sae_peak > off_peak
        let off_peak = sae_peak
      end
    end
  end
  let k = k + 1
end
echo "selections_missed = $&missed"

* No figure unless every access selected its row and column and the run reached its end.
if $run_complete = 0
  let missed = -1
end
if missed = 0
  let off_max_mv = off_peak * 1000
  echo "off_max_mv = $&off_max_mv"
end
.endc
.end
