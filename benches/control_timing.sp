control and decoder timing, one read and one write at a 20 ns clock

* SUPPLIES
VDD vdd 0 {vdd}

* STIMULUS
* Clock edges at 5, 25, 45 and 65 ns: write row 0, read row 10, write row 5, then EN low with row 15.
VCLK clk_source 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clk_source clk 2k
VEN en_source 0 PWL(0 {vdd} 15n {vdd} 15.1n {vdd} 35n {vdd} 35.1n {vdd} 55n {vdd} 55.1n 0)
REN en_source en 2k
VWE we_source 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
RWE we_source we 2k
VA0 a0_source 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd})
RA0 a0_source a0 2k
VA1 a1_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd})
RA1 a1_source a1 2k
VA2 a2_source 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd})
RA2 a2_source a2 2k
VA3 a3_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd})
RA3 a3_source a3 2k
VA4 a4_source 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd})
RA4 a4_source a4 2k
VD0 d0_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd})
RD0 d0_source d0 2k
VD1 d1_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n 0 55n 0 55.1n {vdd})
RD1 d1_source d1 2k
VD2 d2_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd})
RD2 d2_source d2 2k
VD3 d3_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n 0 55n 0 55.1n {vdd})
RD3 d3_source d3 2k
VD4 d4_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n 0 55n 0 55.1n {vdd})
RD4 d4_source d4 2k
VD5 d5_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd})
RD5 d5_source d5 2k
VD6 d6_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n 0 55n 0 55.1n {vdd})
RD6 d6_source d6 2k
VD7 d7_source 0 PWL(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd})
RD7 d7_source d7 2k
VTRIM0 trim0_source 0 {vdd}
RTRIM0 trim0_source trim0 2k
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

* TRIM CODES
* Four bare chains, one per code, loaded by an estimate of the control gates they drive.
VCHAIN chain_source 0 PULSE(0 {vdd} 2n 100p 100p 8n 40n)
RCHAIN chain_source chain_in 1k
xcode00 chain_in 0 0 tap00 end00 vdd 0 delay_chain
xcode01 chain_in trim0_source 0 tap01 end01 vdd 0 delay_chain
xcode10 chain_in 0 trim0_source tap10 end10 vdd 0 delay_chain
xcode11 chain_in trim0_source trim0_source tap11 end11 vdd 0 delay_chain
Ctap00 tap00 0 8f
Ctap01 tap01 0 8f
Ctap10 tap10 0 8f
Ctap11 tap11 0 8f
Cend00 end00 0 8f
Cend01 end01 0 8f
Cend10 end10 0 8f
Cend11 end11 0 8f

* ANALYSIS
.options method=gear reltol=1e-4
.tran 20p 80n
.csparam half = {vdd/2}
.csparam high = {0.9*vdd}
.csparam low = {0.1*vdd}

* MEASURES
.control
save xdecoder.pa0 xdecoder.pa2 xdecoder.pb0 xdecoder.pb2 clk wlen sae wden le pre_n chain_in tap00 tap01 tap10 tap11 end01 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run

* read at 25 ns
meas tran read_clk_wlen trig v(clk) val=$&half td=20n rise=1 targ v(wlen) val=$&half td=20n rise=1
meas tran read_wlen_sae trig v(wlen) val=$&half td=20n rise=1 targ v(sae) val=$&half td=20n rise=1
meas tran read_sae_le trig v(sae) val=$&half td=20n rise=1 targ v(le) val=$&half td=20n rise=1
meas tran read_clk_le trig v(clk) val=$&half td=20n rise=1 targ v(le) val=$&half td=20n rise=1
meas tran read_le_end trig v(clk) val=$&half td=20n rise=1 targ v(le) val=$&half td=20n fall=1
meas tran read_pre_n_end find v(pre_n) at=39n
meas tran read_wl_rise trig v(wl10) val=$&low td=20n rise=1 targ v(wl10) val=$&high td=20n rise=1
meas tran settle_pa_fall trig v(xdecoder.pa0) val=$&half td=20n fall=1 targ v(wlen) val=$&half td=20n rise=1
meas tran settle_pb_fall trig v(xdecoder.pb0) val=$&half td=20n fall=1 targ v(wlen) val=$&half td=20n rise=1
meas tran settle_pa_rise trig v(xdecoder.pa2) val=$&half td=20n rise=1 targ v(wlen) val=$&half td=20n rise=1
meas tran settle_pb_rise trig v(xdecoder.pb2) val=$&half td=20n rise=1 targ v(wlen) val=$&half td=20n rise=1

* write at 45 ns
meas tran write_clk_wden trig v(clk) val=$&half td=40n rise=1 targ v(wden) val=$&half td=40n rise=1
meas tran write_clk_end trig v(clk) val=$&half td=40n rise=1 targ v(wden) val=$&half td=40n fall=1
meas tran write_le_peak max v(le) from=40n to=60n
meas tran write_sae_peak max v(sae) from=40n to=60n
meas tran write_pre_n_end find v(pre_n) at=59n

* standby at 65 ns
meas tran idle_pre_n_peak max v(pre_n) from=60n to=80n

* wordlines: the addressed row rises, no other passes 100 mV
let read_row = 0
let read_other = 0
let write_row = 0
let write_other = 0
let idle_peak = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(wl$row) from=22n to=42n
  if $row eq 10
    let read_row = peak
  else
    if peak > read_other
      let read_other = peak
    end
  end
  meas tran peak max v(wl$row) from=42n to=62n
  if $row eq 5
    let write_row = peak
  else
    if peak > write_other
      let write_other = peak
    end
  end
  meas tran peak max v(wl$row) from=62n to=80n
  if peak > idle_peak
    let idle_peak = peak
  end
end

* trim codes from the bare chains
meas tran code00 trig v(chain_in) val=$&half rise=1 targ v(tap00) val=$&half rise=1
meas tran code01 trig v(chain_in) val=$&half rise=1 targ v(tap01) val=$&half rise=1
meas tran code10 trig v(chain_in) val=$&half rise=1 targ v(tap10) val=$&half rise=1
meas tran code11 trig v(chain_in) val=$&half rise=1 targ v(tap11) val=$&half rise=1
meas tran code_end trig v(chain_in) val=$&half rise=1 targ v(end01) val=$&half rise=1

* figures only from a run that did its job
let ok = 1
if read_row < $&high
  echo "read: row 10 did not rise"
  let ok = 0
end
if write_row < $&high
  echo "write: row 5 did not rise"
  let ok = 0
end
if read_other > 0.1 or write_other > 0.1 or idle_peak > 0.1
  echo "a wordline other than the addressed one passed 100 mV"
  let ok = 0
end
if write_le_peak > 0.1 or write_sae_peak > 0.1
  echo "write: LE or SAE rose"
  let ok = 0
end
if read_pre_n_end > 0.1 or write_pre_n_end > 0.1 or idle_pre_n_peak > 0.1
  echo "precharge not back on after an access, or released in standby"
  let ok = 0
end
if ok
  let t_clk_wlen_ns = read_clk_wlen * 1e9
  let t_wlen_sae_ns = read_wlen_sae * 1e9
  let t_sae_le_ns = read_sae_le * 1e9
  let t_clk_le_ns = read_clk_le * 1e9
  let t_clk_end_ns = write_clk_end * 1e9
  let t_write_window_ns = (write_clk_end - write_clk_wden) * 1e9
  let settle = settle_pa_fall
  if settle_pb_fall < settle
    let settle = settle_pb_fall
  end
  if settle_pa_rise < settle
    let settle = settle_pa_rise
  end
  if settle_pb_rise < settle
    let settle = settle_pb_rise
  end
  let t_settle_margin_ns = settle * 1e9
  let wl_other_max_mv = read_other
  if write_other > wl_other_max_mv
    let wl_other_max_mv = write_other
  end
  if idle_peak > wl_other_max_mv
    let wl_other_max_mv = idle_peak
  end
  let wl_other_max_mv = 1000 * wl_other_max_mv
  let code00_ns = code00 * 1e9
  let code01_ns = code01 * 1e9
  let code10_ns = code10 * 1e9
  let code11_ns = code11 * 1e9
  let end_ns = code_end * 1e9
  print t_clk_wlen_ns t_wlen_sae_ns t_sae_le_ns t_clk_le_ns t_clk_end_ns t_write_window_ns t_settle_margin_ns wl_other_max_mv
  print code00_ns code01_ns code10_ns code11_ns end_ns
end
.endc
.end
