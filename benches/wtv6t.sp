6T reference cell write trip voltage from a slow bitline sweep

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* STIMULUS
* BL falls from vdda to 0 over 2 us through 1 kohm, slow against the cell so the sweep is static.
vbl bl_drive 0 pwl(0 {vdda} 20n {vdda} 2020n 0)
rbl bl_drive bl 1k
vpre_n pre_n 0 0

* CIRCUIT
* The precharge holds BLB only. Its BL side is tied to BLB, so it does not fight the sweep.
xwl vdd vdd vdd wl vdd 0 wl_driver
cwl wl 0 9.6f                               $ estimate, 16 cells of wordline wire
xpre blb blb pre_n vdda precharge
cbl bl 0 8f                                 $ estimate, 16 cells of bitline wire
cblb blb 0 8f                               $ estimate
xcell bl blb wl q qb vdda 0 0 bitcell6t_stable

.ic v(q)={vdda} v(qb)=0

* ANALYSIS
* abstol is cut from 1e-12 because the default stopped one ff sample at the flip (timestep too small on bl).
.options method=gear reltol=1e-4 abstol=1e-14
.tran 1n 2100n

* MEASURES
.csparam vsupply = {vdda}
.control
run
let t_end = time[length(time) - 1]
meas tran t_trip when v(q)=v(qb) cross=1
meas tran v_trip find v(bl) at=t_trip
let wtv_mv = 1000 * v_trip
let headroom = vsupply - v_trip
* A trip within 50 mV of VDDA means the cell never held the state being overwritten.
if t_end < 2.09e-6
  echo "transient stopped early"
else
  if headroom > 0.05
    echo "wtv_mv = $&wtv_mv"
  end
end
.endc
.end
