sram32x8 read and write of bit 0 at each sense-enable code, both data polarities

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Four cycles a code, codes 00, 01, 10 and 11 in turn: write word 0, write word 1 with the
* inverse, then read the word holding 1 and the word holding 0. Both words flip at every code,
* and Q toggles on every read.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PWL(0 {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0 160n 0 160.05n {vdd}
+ 200n {vdd} 200.05n 0 240n 0 240.05n {vdd} 280n {vdd} 280.05n 0)
va0 a0_s 0 PWL(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0
+ 100n 0 100.05n {vdd} 140n {vdd} 140.05n 0 180n 0 180.05n {vdd} 200n {vdd} 200.05n 0 220n 0 220.05n {vdd}
+ 240n {vdd} 240.05n 0 260n 0 260.05n {vdd} 300n {vdd} 300.05n 0)
vd d_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0 100n 0 100.05n {vdd} 180n {vdd} 180.05n 0 260n 0 260.05n {vdd})
vtrim0 trim0_s 0 PWL(0 0 80n 0 80.05n {vdd} 160n {vdd} 160.05n 0 240n 0 240.05n {vdd})
vtrim1 trim1_s 0 PWL(0 0 160n 0 160.05n {vdd})
vlow low_s 0 0

* CIRCUIT
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/bit0_slice.inc

xdrivers clk_s en_s we_s a0_s low_s low_s low_s low_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s trim1_s
+ CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
xslice CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 q0 TRIM0 TRIM1 vdd_core vdda_core 0 bit0_slice
cq0 q0 0 10f

* START STATE
* Word 0 holds 0 and word 1 holds 1. Q starts at 0, so the first read must raise it.
.param flip=0
.include $ROOT/benches/slice_state.inc
.ic v(xslice.xout0.hold)={vdd}

* ANALYSIS
.options method=gear klu noopiter abstol=1e-10 vntol=1e-5
.csparam vdd_level={vdd}
.csparam vdda_level={vdda}
.control
* COLUMN NETS
* The true and false node of the cell in row r of a column are {$cell_true}r and {$cell_false}r.
set cell_true = q
set cell_false = qb

save v(q0) v(xslice.le) v(xslice.xcontrol.sae_tap) v(xslice.xcontrol.go)
save v(xslice.xcol0.{$cell_true}0) v(xslice.xcol0.{$cell_false}0)
save v(xslice.xcol1.{$cell_true}0) v(xslice.xcol1.{$cell_false}0)
tran 0.2n 330n
let half = vdd_level / 2
let last = length(time) - 1

* READS
* Cycles 4c + 2 read 1 and 4c + 3 read 0, each checked 1 ns before the next clock edge.
let correct = 0
foreach k 2 3 6 7 10 11 14 15
  let expect = 3 - ($k - 4 * floor($k / 4))
  let when = ($k + 1) * 20e-9 + 9e-9
  meas tran q_read find v(q0) at=$&when
  if abs(q_read - expect * vdd_level) < 0.2 * vdd_level
    let correct = correct + 1
  end
end

* CELLS
* Both words end as written at code 11: word 0 holds 0 and word 1 holds 1.
let word0 = v(xslice.xcol0.{$cell_false}0) - v(xslice.xcol0.{$cell_true}0)
let word1 = v(xslice.xcol1.{$cell_true}0) - v(xslice.xcol1.{$cell_false}0)
let held = (word0[last] gt 0.5 * vdda_level) + (word1[last] gt 0.5 * vdda_level)
echo "cells_held = $&held"

* No figure unless the transient reached its end and both words kept what was written last.
let t_end = time[last]
if t_end > 329.9e-9 and held = 2
  echo "reads_correct = $&correct"
else
  let correct = -1
end

* LATCH MARGIN
* From Q crossing 50 % to LE falling below 50 %, in every read.
if correct = 8
  let margin_min = 1
  let open_min = 1
  foreach k 2 3 6 7 10 11 14 15
    let edge = $k * 20e-9 + 10e-9
    let rising = 3 - ($k - 4 * floor($k / 4))
    if rising
      meas tran t_q when v(q0)=$&half rise=1 td=$&edge
    else
      meas tran t_q when v(q0)=$&half fall=1 td=$&edge
    end
    meas tran t_go when v(xslice.xcontrol.go)=$&half rise=1 td=$&edge
    meas tran t_sae when v(xslice.xcontrol.sae_tap)=$&half rise=1 td=$&edge
    meas tran t_open when v(xslice.le)=$&half rise=1 td=$&edge
    meas tran t_close when v(xslice.le)=$&half fall=1 td=$&edge
    let margin = t_close - t_q
    let open = t_close - t_open
    let sae_delay = t_sae - t_go
    echo "read at $&edge s: SAE_TAP $&sae_delay s after GO, LE open $&open s, Q to LE closing $&margin s"
    if margin < margin_min
      let margin_min = margin
    end
    if open < open_min
      let open_min = open
    end
  end
  let le_open_ns = open_min * 1e9
  let le_margin_ns = margin_min * 1e9
  echo "le_open_ns = $&le_open_ns"
  echo "le_margin_ns = $&le_margin_ns"
end
.endc
.end
