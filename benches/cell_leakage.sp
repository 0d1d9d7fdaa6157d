stacked-access 8T and 6T cell hold leakage

* SUPPLIES
vdd vdd 0 {vdd}
vdda8 vdda8 0 {vdda}
vdda6 vdda6 0 {vdda}
vdda6s vdda6s 0 {vdda}
vpre_n pre_n 0 0

* CIRCUIT
* The precharge has its own supply, and zero-volt sources in the bitlines carry what each
* cell draws from them, so the cell figure holds the cell alone.
xwl vdd 0 0 wl vdd 0 wl_driver
cwl wl 0 9.6f                               $ estimate, 16 cells of wordline wire

vpre8 pre8 0 {vdda}
xpre8 bl8p blb8p pre_n pre8 precharge
vbl8 bl8p bl8 0
vblb8 blb8p blb8 0
xcell8 bl8 blb8 wl q8 qb8 vdda8 0 0 bitcell

vpre6 pre6 0 {vdda}
xpre6 bl6p blb6p pre_n pre6 precharge
vbl6 bl6p bl6 0
vblb6 blb6p blb6 0
xcell6 bl6 blb6 wl q6 qb6 vdda6 0 0 bitcell6t

* bitcell6t_stable is the read-stable 6T reference, bitcell6t the same core with one access device.
vpre6s pre6s 0 {vdda}
xpre6s bl6sp blb6sp pre_n pre6s precharge
vbl6s bl6sp bl6s 0
vblb6s blb6sp blb6s 0
xcell6s bl6s blb6s wl q6s qb6s vdda6s 0 0 bitcell6t_stable

.ic v(q8)={vdda} v(qb8)=0 v(q6)={vdda} v(qb6)=0 v(q6s)={vdda} v(qb6s)=0

* ANALYSIS
* The transient starts from an operating point with Q and QB clamped, in which the stack
* middle nodes are already at their leakage balance, and 5 us shows that they stay there.
* Started away from balance (mid_r at VDDA) the node moved only 0.24 V in 20 us at tt, so
* a leakage figure must never come from a short transient after an access.
.options method=gear reltol=1e-4
.tran 10n 5u

* MEASURES
.csparam vsupply = {vdda}
.control
run
let last = length(time) - 1
let i8 = -vdda8#branch + vbl8#branch + vblb8#branch
let i6 = -vdda6#branch + vbl6#branch + vblb6#branch
let i6s = -vdda6s#branch + vbl6s#branch + vblb6s#branch
let mid_r = v(xcell8.mid_r)
let split8 = v(q8)[last] - v(qb8)[last]
let split6 = v(q6)[last] - v(qb6)[last]
let split6s = v(q6s)[last] - v(qb6s)[last]
meas tran mid_r_start find v(xcell8.mid_r) at=1u
let mid_r_drift_mv = 1000 * abs(mid_r[last] - mid_r_start)
let least_split = split8
if split6 < least_split
  let least_split = split6
end
if split6s < least_split
  let least_split = split6s
end
echo "mid_r_drift_mv = $&mid_r_drift_mv"
echo "min_cell_split_v = $&least_split"

* A cell that lost its state (split below 0.9 x VDDA) gives no current figure.
if least_split > 0.9 * vsupply
  let i_cell_na = 1e9 * i8[last]
  let i_cell6t_na = 1e9 * i6s[last]
  let i_cell_same_core_na = 1e9 * i6[last]
  let cell_ratio_6t = i8[last] / i6s[last]
  let cell_ratio_same_core = i8[last] / i6[last]
  echo "i_cell_na = $&i_cell_na"
  echo "i_cell6t_na = $&i_cell6t_na"
  echo "i_cell_same_core_na = $&i_cell_same_core_na"
  echo "cell_ratio_6t = $&cell_ratio_6t"
  echo "cell_ratio_same_core = $&cell_ratio_same_core"
end
.endc
.end
