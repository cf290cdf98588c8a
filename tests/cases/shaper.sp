* Shaper transimpedance, peak and sign

* The test copies shaper.spice beside this deck and writes stimulus.inc with
* dc_current, charge, pulse_tau and pulse_start.
.include shaper.spice
.include stimulus.inc

* DC current drawn out of IN
Xdc in_dc out_dc shaper
Idc in_dc 0 dc {dc_current}

* signal charge drawn out of IN
Xpulse in_pulse out_pulse shaper
Bsig in_pulse 0 i = 'time > pulse_start ? charge/pulse_tau*exp(-(time-pulse_start)/pulse_tau) : 0'

.control
set num_threads=1

* transimpedance
op
let dc_out_v = v(out_dc)
print dc_out_v

* pulse peak and sign
tran 1n 4u
meas tran out_max_v max v(out_pulse)
meas tran out_min_v min v(out_pulse)
.endc
.end
