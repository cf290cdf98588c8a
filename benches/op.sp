* BLH operating point in the shaper loop

.include $ROOT/benches/shaper.spice

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

* forcing switches for the limiter probe, open in the first operating point
Vctl ctl 0 0
Slp xdut.v_lp flp ctl 0 force
Vflp flp 0 0
Se xdut.e fe ctl 0 force
Vfe fe 0 0
.model force sw vt=0.5 vh=0.1 ron=1 roff=1e18

.control
set num_threads=1

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
optran 1 1 1 0 0 0

* solve the loop
op

* supply, offset and levels
let vsat = 0.2
let idd_ua = -i(Vdd)*1e6
let offset_mv = (v(SENSE) - v(REF))*1e3
let v_amp = v(xdut.v_amp)
let v_nl = v(xdut.v_nl)
let v_lp = v(xdut.v_lp)
let v_e = v(xdut.e)
let v_s = v(xdut.v_s)
let v_bal = v(xdut.xamp.v_diode)
let amp_balance_v = v_amp - v_bal
let lp_shift_v = v_lp - v_e

* headroom of each current source above vsat
let hr_tail_v = v(VDD) - v(xdut.xamp.tail) - vsat
let hr_pair_v = v(xdut.xamp.tail) - v_amp - vsat
let hr_load_v = v_amp - v(xdut.xamp.v_x) - vsat
let hr_nl_sink_v = v_nl - vsat
let hr_m1_v = v_lp - v_e - vsat
let hr_m2_v = v(VDD) - v_lp - vsat
let hr_out_n_v = v(FB) - vsat
let hr_out_p_v = v(VDD) - v(FB) - vsat
print idd_ua offset_mv v_amp v_nl v_lp v_e v_s v_bal amp_balance_v lp_shift_v
print hr_tail_v hr_pair_v hr_load_v hr_nl_sink_v hr_m1_v hr_m2_v hr_out_n_v hr_out_p_v

* limiter probe: hold V_LP and E at the operating V_LP, so that M1 carries nothing
let v_force = v_lp
alter Vflp dc = $&v_force
alter Vfe dc = $&v_force
alter Vctl dc = 1
op
let i_lp_pa = i(Vflp)*1e12
let i_limit_pa = -i(Vfe)*1e12
let limit_ratio = i_limit_pa / i_lp_pa
let limit_ratio_ln = ln(limit_ratio)
print i_lp_pa i_limit_pa limit_ratio limit_ratio_ln
.endc
.end
