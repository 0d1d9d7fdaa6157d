sram32x8 bitline split at sense enable and write window of bit 0, per cell, with mismatch

* SUPPLIES
vdd_macro vdd_core 0 {vdd}
vdda_macro vdda_core 0 {vdda}
vbench vdd_bench 0 {vdd}

* STIMULUS
* cycle 0 writes FF over word 0 (row 0, holding 00) and cycle 1 writes 00 over word 2
* (row 1, holding FF), so both cells of column 0 must flip inside the END_TAP window.
* Cycles 2 and 3 read words 4 and 5 (row 2, 00 and FF), so columns 0 and 1 each discharge
* one bitline.
vclk clk_s 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
ven en_s 0 {vdd}
vwe we_s 0 PWL(0 {vdd} 40n {vdd} 40.05n 0)
va0 a0_s 0 PWL(0 0 60n 0 60.05n {vdd})
va1 a1_s 0 PWL(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0)
va2 a2_s 0 PWL(0 0 40n 0 40.05n {vdd})
vd d_s 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
vlow low_s 0 0
vtrim0 trim0_s 0 {vdd}

* CIRCUIT
.include $ROOT/benches/pin_drivers.inc
.include $ROOT/spice/control.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/bit0_slice.inc

xdrivers clk_s en_s we_s a0_s a1_s a2_s low_s low_s d_s d_s d_s d_s d_s d_s d_s d_s trim0_s low_s
+ CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 vdd_bench 0 pin_drivers
xslice CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 q0 TRIM0 TRIM1 vdd_core vdda_core 0 bit0_slice
cq0 q0 0 10f

* START STATE
.param flip=0
.include $ROOT/benches/slice_state.inc

* ANALYSIS
* Gear steps: trapezoidal steps stopped with "timestep too small" in 2 of 120 samples
* (doc/design_notes.rst).
.options method=gear klu noopiter abstol=1e-10 vntol=1e-5
.csparam vdd_level={vdd}
.csparam vdda_level={vdda}
.control
* COLUMN NETS
* Nets inside xcol0 and xcol1, named once here: the true and false node of the cell in row r
* are {$cell_true}r and {$cell_false}r, and the column's sense enable is {$sense_enable}.
* The names are those of the extracted slice; with --schematic the enable is xperiphery.sae_col.
set cell_true = q
set cell_false = qb
set sense_enable = xperiphery_sae_col

save v(q0)
foreach c 0 1
  save v(xslice.bl{$c}) v(xslice.blb{$c}) v(xslice.xcol{$c}.{$sense_enable})
  foreach r 0 1 2
    save v(xslice.xcol{$c}.{$cell_true}{$r}) v(xslice.xcol{$c}.{$cell_false}{$r})
  end
end
tran 0.2n 80n

* MEASURES
* Split at the 50 % point of each column's own SAE_COL: even columns in cycle 2, odd in cycle 3.
* A column counts as fired only if its SAE_COL rose within 10 ns of its read's clock edge.
* The split at the decision is read 0.3 ns later, after the amplifier's kickback.
let half = vdd_level / 2
let split_min = vdda_level
let late_min = vdda_level
let fired = 0
foreach c 0
  meas tran t_sae when v(xslice.xcol{$c}.{$sense_enable})=$&half rise=1 td=50n
  let diff = v(xslice.blb{$c}) - v(xslice.bl{$c})
  meas tran split find diff at=$&t_sae
  let t_late = t_sae + 0.3e-9
  meas tran late find diff at=$&t_late
  if late < late_min
    let late_min = late
  end
  if t_sae > 50e-9 and t_sae < 50e-9 + 10e-9
    let fired = fired + 1
  end
  if split < split_min
    let split_min = split
  end
end
foreach c 1
  meas tran t_sae when v(xslice.xcol{$c}.{$sense_enable})=$&half rise=1 td=70n
  let diff = v(xslice.bl{$c}) - v(xslice.blb{$c})
  meas tran split find diff at=$&t_sae
  let t_late = t_sae + 0.3e-9
  meas tran late find diff at=$&t_late
  if late < late_min
    let late_min = late
  end
  if t_sae > 70e-9 and t_sae < 70e-9 + 10e-9
    let fired = fired + 1
  end
  if split < split_min
    let split_min = split
  end
end

* READS
* Q0 reads 0 from word 4 and then 1 from word 5, each checked 1 ns before the next edge (the
* run ends at 80 ns, so the second at 79 ns).
let reads_right = 0
meas tran q_first find v(q0) at=69n
meas tran q_second find v(q0) at=79n
if q_first < 0.2 * vdd_level
  let reads_right = reads_right + 1
end
if q_second > 0.8 * vdd_level
  let reads_right = reads_right + 1
end

* CELLS
* A cell holds 1 when its true node ends more than half of VDDA above its false node. Each
* entry below is 100 * column + 10 * row + data. The written cells are column 0, rows 0 (now 1)
* and 1 (now 0). The writes half-select column 1 in rows 0 (holding 1) and 1 (holding 0), and
* the reads touch both cells of row 2 (column 0 holding 0, column 1 holding 1).
let last = length(time) - 1
let flipped = 0
let held = 0
foreach entry 1 10 101 110 20 121
  let column = floor($entry / 100)
  let row = floor(($entry - 100 * column) / 10)
  let data = $entry - 100 * column - 10 * row
  let cell = v(xslice.xcol{$&column}.{$cell_true}{$&row}) - v(xslice.xcol{$&column}.{$cell_false}{$&row})
  let right = (2 * data - 1) * cell[last] gt 0.5 * vdda_level
  if column = 0 and row < 2
    let flipped = flipped + right
  else
    let held = held + right
  end
end
echo "reads_right = $&reads_right"
echo "cells_held = $&held"

* No figure unless the transient reached its end, Q0 returned both reads and the cells that
* were read or half-selected kept their data.
let t_end = time[last]
if t_end > 79.9e-9 and reads_right = 2 and held = 4
  echo "cells_flipped = $&flipped"
  if fired = 2 and flipped = 2
    let min_split_mv = split_min * 1000
    let decision_split_mv = late_min * 1000
    echo "min_split_mv = $&min_split_mv"
    echo "decision_split_mv = $&decision_split_mv"
  end
end
.endc
.end
