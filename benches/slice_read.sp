Column slice alone: rows 0 and 1 read through the slice, split at sense enable and at the decision

* SUPPLIES
VDD vdd 0 {vdd}
VDDA vdda 0 {vdda}
.csparam vdd_level={vdd}
.csparam vdda_level={vdda}

* STIMULUS
* Two 6 ns read cycles: row 0 (holding 1), then row 1 (holding 0). In each, PRE_N releases the
* bitlines at 0.5 ns, WLEN opens the row at 0.8 ns and SAE fires 1 ns later, as the delay
* chain does at code 01 and tt.
VPRE pre_source 0 PULSE(0 {vdd} 0.5n 100p 100p 3.4n 6n)
RPRE pre_source pre_n 500
VWLEN0 wlen0_source 0 PWL(0 0 0.8n 0 0.9n {vdd} 1.8n {vdd} 1.9n 0)
RWLEN0 wlen0_source wlen0 500
VWLEN1 wlen1_source 0 PWL(0 0 6.8n 0 6.9n {vdd} 7.8n {vdd} 7.9n 0)
RWLEN1 wlen1_source wlen1 500
VSAE sae_source 0 PULSE(0 {vdd} 1.8n 100p 100p 1.9n 6n)
RSAE sae_source sae 500
RSEL vdd sel 500
RWDEN wden 0 500
RDATA data 0 500

* CIRCUIT
.include $ROOT/spice/column.spice

* Kit buffers stand in for the wordline drivers, which are not part of the slice. Rows 0 and
* 1 are opened in turn, the other 14 are held low.
Xrow0 wl0 wlen0 vdd 0 sg13g2_buf_4
Xrow1 wl1 wlen1 vdd 0 sg13g2_buf_4
Xrow2 wl2 0 vdd 0 sg13g2_buf_4
Xrow3 wl3 0 vdd 0 sg13g2_buf_4
Xrow4 wl4 0 vdd 0 sg13g2_buf_4
Xrow5 wl5 0 vdd 0 sg13g2_buf_4
Xrow6 wl6 0 vdd 0 sg13g2_buf_4
Xrow7 wl7 0 vdd 0 sg13g2_buf_4
Xrow8 wl8 0 vdd 0 sg13g2_buf_4
Xrow9 wl9 0 vdd 0 sg13g2_buf_4
Xrow10 wl10 0 vdd 0 sg13g2_buf_4
Xrow11 wl11 0 vdd 0 sg13g2_buf_4
Xrow12 wl12 0 vdd 0 sg13g2_buf_4
Xrow13 wl13 0 vdd 0 sg13g2_buf_4
Xrow14 wl14 0 vdd 0 sg13g2_buf_4
Xrow15 wl15 0 vdd 0 sg13g2_buf_4
Xcolumn bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wden sel data dout vdd vdda 0 0 column
* data line estimate, 40 um of wire, and the output latch's input
CDOUT dout 0 8f

* START STATE
* alternating data down the column
.ic v(Xcolumn.q0)={vdda} v(Xcolumn.qb0)=0 v(Xcolumn.q1)=0 v(Xcolumn.qb1)={vdda}
.ic v(Xcolumn.q2)={vdda} v(Xcolumn.qb2)=0 v(Xcolumn.q3)=0 v(Xcolumn.qb3)={vdda}
.ic v(Xcolumn.q4)={vdda} v(Xcolumn.qb4)=0 v(Xcolumn.q5)=0 v(Xcolumn.qb5)={vdda}
.ic v(Xcolumn.q6)={vdda} v(Xcolumn.qb6)=0 v(Xcolumn.q7)=0 v(Xcolumn.qb7)={vdda}
.ic v(Xcolumn.q8)={vdda} v(Xcolumn.qb8)=0 v(Xcolumn.q9)=0 v(Xcolumn.qb9)={vdda}
.ic v(Xcolumn.q10)={vdda} v(Xcolumn.qb10)=0 v(Xcolumn.q11)=0 v(Xcolumn.qb11)={vdda}
.ic v(Xcolumn.q12)={vdda} v(Xcolumn.qb12)=0 v(Xcolumn.q13)=0 v(Xcolumn.qb13)={vdda}
.ic v(Xcolumn.q14)={vdda} v(Xcolumn.qb14)=0 v(Xcolumn.q15)=0 v(Xcolumn.qb15)={vdda}

* ANALYSIS
.options method=gear reltol=1e-4
.control
save v(bl) v(blb) v(sae) v(dout) v(Xcolumn.q0) v(Xcolumn.qb0) v(Xcolumn.q1) v(Xcolumn.qb1)
save v(Xcolumn.q2) v(Xcolumn.qb2)
tran 10p 12n

* MEASURES
* The split is read where SAE crosses half supply, and again 0.3 ns later, once the
* amplifier has kicked both bitlines.
let half = vdd_level / 2
let diff = v(bl) - v(blb)
meas tran t_sae0 when v(sae)=$&half rise=1
meas tran t_sae1 when v(sae)=$&half rise=2
let t_late0 = t_sae0 + 0.3e-9
let t_late1 = t_sae1 + 0.3e-9
meas tran split0 find diff at=$&t_sae0
meas tran split1 find diff at=$&t_sae1
meas tran late0 find diff at=$&t_late0
meas tran late1 find diff at=$&t_late1
meas tran dout0 find v(dout) at=5.5n
meas tran dout1 find v(dout) at=11.5n

* Both reads must return the stored bit, and rows 0 to 2 must keep their data.
let ok = 1
if dout0 < 0.8 * vdd_level
  echo "row 0 read as 0"
  let ok = 0
end
if dout1 > 0.2 * vdd_level
  echo "row 1 read as 1"
  let ok = 0
end
let keep0 = v(Xcolumn.q0) - v(Xcolumn.qb0)
let keep1 = v(Xcolumn.qb1) - v(Xcolumn.q1)
let keep2 = v(Xcolumn.q2) - v(Xcolumn.qb2)
let last = length(keep0) - 1
if keep0[last] < 0.8 * vdda_level or keep1[last] < 0.8 * vdda_level or keep2[last] < 0.8 * vdda_level
  echo "a cell lost its data"
  let ok = 0
end
let t_end = time[length(time) - 1]
if t_end < 11.9e-9
  let ok = 0
end
let split_sae = split0
if -split1 < split_sae
  let split_sae = -split1
end
let split_decision = late0
if -late1 < split_decision
  let split_decision = -late1
end
echo "split at SAE, row 0 and row 1: $&split0 V $&split1 V; 0.3 ns later: $&late0 V $&late1 V"
if ok
  let split_mv = 1000 * split_sae
  let decision_split_mv = 1000 * split_decision
  echo "split_mv = $&split_mv"
  echo "decision_split_mv = $&decision_split_mv"
end
.endc
.end
