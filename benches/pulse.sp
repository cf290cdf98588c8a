* BLH response to one charge pulse in the shaper loop

.include $ROOT/benches/shaper.spice

* pulse timing and charges
* 4.7 fC gives 20 mV and 235.7 fC gives 1 V at SENSE, from 0.224*Q*H(0)/tau_SH.
.param tau_sh = 167n
.param pulse_start = 20u
.param window = 500u
.param charge_single = 4.7f
.param charge_large = 235.7f
.param charge = charge_single
.csparam pulse_start = {pulse_start}
.csparam stop_time = {pulse_start + window}
.csparam charge_large = {charge_large}

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

* signal charge drawn out of the shaper input
Bsig FB 0 i = 'time > pulse_start ? charge/tau_sh*exp(-(time-pulse_start)/tau_sh) : 0'

* the shaper alone, with the same charge, as the reference for the peak
Xref REFIN SENSE_REF shaper
Bref REFIN 0 i = 'time > pulse_start ? charge/tau_sh*exp(-(time-pulse_start)/tau_sh) : 0'

* A behavioural source sets no breakpoint, so a time step can straddle the
* start of the pulse, which read the peak 1.5 % high at a 5 ns step. This
* source puts a breakpoint there.
Vmark mark 0 pwl(0 0 {pulse_start} 0 {pulse_start + 1n} 1)

.control
set num_threads=1

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* hand the timing to benches/pulse.py
let pulse_start_us = pulse_start*1e6
let window_end_us = stop_time*1e6
print pulse_start_us window_end_us

* The step is held at 20 ns throughout, since ngspice has no maximum step for
* one interval. Halving it moves the peak by 0.1 %.
let step = 20n

* pulse for a 20 mV peak, from the operating point
tran $&step $&stop_time
wrdata pulse_single.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)

* peak of the shaper alone above its rest level
let shaper_peak_mv = (vecmax(v(SENSE_REF)) - v(SENSE_REF)[0])*1e3
print shaper_peak_mv

* pulse for a 1 V peak, from the operating point again
alterparam charge = $&charge_large
reset
tran $&step $&stop_time
wrdata pulse_large.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)
.endc
.end
