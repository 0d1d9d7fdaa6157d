Write driver holding a written bitline against the cell
* SUPPLIES
VDD vdd 0 {vdd}
VDDA vdda 0 {vdda}
VSS vss 0 0
.csparam vdd_value={vdd}
.csparam vdda_value={vdda}

* STIMULUS
* two write windows of 1 ns each, D=0 then D=1, with one precharge between them
VWDEN wden_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.3n {vdd} 1.4n 0 3.3n 0 3.4n {vdd} 4.3n {vdd} 4.4n 0)
RWDEN wden_source wden 1k
VWL wl_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.3n {vdd} 1.4n 0 3.3n 0 3.4n {vdd} 4.3n {vdd} 4.4n 0)
RWL wl_source wl 1k
VPRE pre_source 0 pwl(0 {vdda} 1.6n {vdda} 1.7n 0 2.9n 0 3.0n {vdda})
RPRE pre_source pre_n 1k
VDATA data_source 0 pwl(0 0 2n 0 2.1n {vdd})
RDATA data_source data 1k
RSEL vdd sel 1k
RSAE sae vss 1k

* CIRCUIT
Xleg sel sae wden sa_out sae_col wden_col dout vdd vss mux_leg
Xdriver bl blb data wden_col vdd vss write_driver
Xprecharge bl blb pre_n vdda precharge
Xcell bl blb wl q qb vdda vss vss bitcell
* bitline estimate, 16 cells of wire and junctions
CBL bl vss 20f
CBLB blb vss 20f
CDOUT dout vss 6f
RSAOUT sa_out vss 10k
.ic v(bl)={vdda} v(blb)={vdda} v(q)={vdda} v(qb)=0

* ANALYSIS
.options method=gear reltol=1e-4
.tran 5p 5n

* MEASURES
* the idle line droops as the cell reads it until the cell flips, so only a pull near ground fails it
.control
run
let edge = 0.9 * vdd_value
meas tran bl_written find v(bl) when v(wden_col)=$&edge fall=1
meas tran blb_idle find v(blb) when v(wden_col)=$&edge fall=1
meas tran q_first find v(q) when v(wden_col)=$&edge fall=1
meas tran blb_written find v(blb) when v(wden_col)=$&edge fall=2
meas tran bl_idle find v(bl) when v(wden_col)=$&edge fall=2
meas tran q_second find v(q) when v(wden_col)=$&edge fall=2
let idle = blb_idle
if bl_idle < idle
  let idle = bl_idle
end
let worst = bl_written
if blb_written > worst
  let worst = blb_written
end
if idle > 0.3 * vdda_value and q_first < 0.5 * vdda_value and q_second > 0.5 * vdda_value
  let bl_low_mv = 1000 * worst
  echo "bl_low_mv = $&bl_low_mv"
  let hold_margin_mv = 100 - bl_low_mv
  echo "hold_margin_mv = $&hold_margin_mv"
else
  echo "write failed: idle line $&idle V, cell $&q_first V then $&q_second V"
end
.endc
.end
