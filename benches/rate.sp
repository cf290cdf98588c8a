* BLH baseline under periodic charge pulses in the shaper loop

.include $ROOT/benches/shaper.spice

* pulse timing and charge
* 47.15 fC gives 200 mV at SENSE, from 0.224*Q*H(0)/tau_SH.
.param tau_sh = 167n
.param pulse_start = 20u
.param period = 10u
.param pulses = 40
.param charge = 47.15f
.csparam pulse_start = {pulse_start}
.csparam period = {period}
.csparam pulses = {pulses}
.csparam stop_time = {pulse_start + pulses*period}

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

* Start each pulse 1 ps after its breakpoint, so that rounding of the time
* since the nearest pulse start can never put a full Q/tau_SH on the
* breakpoint itself, where it would add up to 6 % to one pulse's charge.
.func since(t) {t - pulse_start - period*floor((t - pulse_start)/period + 0.5)}

* signal charges drawn out of the shaper input
Bsig FB 0 i = time > pulse_start - period/2 && since(time) > 1p ? charge/tau_sh*exp(-since(time)/tau_sh) : 0

* the shaper alone, with the same charges, as the reference for the peak
Xref REFIN SENSE_REF shaper
Bref REFIN 0 i = time > pulse_start - period/2 && since(time) > 1p ? charge/tau_sh*exp(-since(time)/tau_sh) : 0

* A behavioural source sets no breakpoint, so this source puts one at every
* pulse start.
Vmark mark 0 pulse(0 1 {pulse_start} 1n 1n {period/2} {period})

.control
set num_threads=1

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* hand the timing to benches/rate.py
let pulse_start_us = pulse_start*1e6
let period_us = period*1e6
let pulse_count = pulses
let window_end_us = stop_time*1e6
print pulse_start_us period_us pulse_count window_end_us

* Hold the step at 20 ns, as the pulse bench does, and keep only the nodes
* that are written or measured, which holds a run of 40 pulses near 20 MB.
let step = 20n
let grid = 100n
save v(SENSE) v(SENSE_REF) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)
tran $&grid $&stop_time 0 $&step

* peak of the shaper alone above its rest level
let shaper_peak_mv = (vecmax(v(SENSE_REF)) - v(SENSE_REF)[0])*1e3
print shaper_peak_mv

* peak of the first pulse in the loop, at the full step
let first_end = pulse_start + period
meas tran first_peak_v max v(SENSE) from=$&pulse_start to=$&first_end

* Write the waves on a 100 ns grid, which holds every pulse start and keeps
* the file near 10 kB for each pulse.
linearize v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)
wrdata rate_wave.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)
.endc
.end
