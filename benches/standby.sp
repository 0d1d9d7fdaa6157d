sram32x8 standby current of bit 0 after a write, drift from 10 us to 20 us of standby

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* One write of 1 over word 0 (row 0, column 0, holding 0) at the clock edge at 10 ns, then EN
* low and the clock stopped from 20 ns. The write leaves the stack middle nodes of row 0 where
* the access put them, and standby must bring them back to balance.
vclk clk_s 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
ven en_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
vwe we_s 0 {vdd}
vd d_s 0 {vdd}
vtrim0 trim0_s 0 {vdd}
vlow low_s 0 0

* CIRCUIT
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/bit0_slice.inc

xdrivers clk_s en_s we_s low_s low_s low_s low_s low_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s low_s
+ CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
xslice CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 q0 TRIM0 TRIM1 vdd_core vdda_core 0 bit0_slice
cq0 q0 0 10f

* START STATE
.param flip=0
.include $ROOT/benches/slice_state.inc

* ANALYSIS
* The figure is a few hundred picoamperes, so abstol stays at its default.
.options method=gear klu noopiter vntol=1e-5
.csparam vdda_level={vdda}
.control
* COLUMN NETS
* The true and false node of the cell in row r of a column are {$cell_true}r and {$cell_false}r.
set cell_true = q
set cell_false = qb

save i(vdda_macro)
foreach c 0 1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xslice.xcol{$c}.{$cell_true}{$r}) v(xslice.xcol{$c}.{$cell_false}{$r})
  end
end
tran 2n 20.02u
let last = length(time) - 1

* CELLS
* Every cell holds (column + row) mod 2 from the start state, except word 0, now 1.
let held = 0
foreach c 0 1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let data = ($c + $r) - 2 * floor(($c + $r) / 2)
    if $c + $r = 0
      let data = 1
    end
    let cell = v(xslice.xcol{$c}.{$cell_true}{$r}) - v(xslice.xcol{$c}.{$cell_false}{$r})
    let held = held + ((2 * data - 1) * cell[last] gt 0.5 * vdda_level)
  end
end
echo "cells_held = $&held"

* DRIFT
* Standby starts at 20 ns. The current is averaged over 9 to 11 us and 18 to 20 us of standby.
meas tran i_mid avg i(vdda_macro) from=9.02u to=11.02u
meas tran i_late avg i(vdda_macro) from=18.02u to=20.02u
let i_standby_na = -i_late * 1e9
echo "i_standby_na = $&i_standby_na"
let t_end = time[last]
if t_end > 20.0199e-6 and held = 32
  let leakage_drift_pct = 100 * abs(i_late - i_mid) / abs(i_late)
  echo "leakage_drift_pct = $&leakage_drift_pct"
end
.endc
.end
