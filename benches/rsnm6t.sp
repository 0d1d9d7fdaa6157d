6T reference cell read static noise margin, butterfly from one instance

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* STIMULUS
* Each storage node can be forced through its own resistor. Both start open (1e12 ohm) and
* the control block closes one at a time, so both curves come from the same mismatch draw.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q q 1e12
rforce_qb force_qb qb 1e12
vpre_n pre_n 0 0

* CIRCUIT
xwl vdd vdd vdd wl vdd 0 wl_driver
cwl wl 0 9.6f                               $ estimate, 16 cells of wordline wire
xpre bl blb pre_n vdda precharge
cbl bl 0 8f                                 $ estimate, 16 cells of bitline wire
cblb blb 0 8f                               $ estimate
xcell bl blb wl q qb vdda 0 0 bitcell6t_stable

* ANALYSIS
.csparam vsweep = {vdda}
.control
let step = vsweep / 400

alter rforce_q = 1
dc vforce_q 0 $&vsweep $&step
wrdata butterfly_q.txt v(q) v(qb)

alter rforce_q = 1e12
alter rforce_qb = 1
dc vforce_qb 0 $&vsweep $&step
wrdata butterfly_qb.txt v(q) v(qb)

* MEASURES
* scripts/snm.py reads both curves and prints rsnm_mv.
.endc
.end
