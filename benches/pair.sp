* BLH response to two overlapping charge pulses in the shaper loop

.include $ROOT/benches/shaper.spice

* pulse timing and charges
* 4.7 fC gives 20 mV at SENSE, from 0.224*Q*H(0)/tau_SH.
.param tau_sh = 167n
.param pulse_start = 20u
.param window = 500u
.param charge = 4.7f
.param charge_second = 0
.param second_start = pulse_start
.csparam pulse_start = {pulse_start}
.csparam window = {window}
.csparam stop_time = {pulse_start + window}
.csparam charge_pair = {charge}

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

* two signal charges drawn out of the shaper input
Bsig FB 0 i = '(time > pulse_start ? charge/tau_sh*exp(-(time-pulse_start)/tau_sh) : 0)
+ + (time > second_start ? charge_second/tau_sh*exp(-(time-second_start)/tau_sh) : 0)'

* A behavioural source sets no breakpoint, so a time step can straddle the
* start of a pulse. These sources put a breakpoint at each start.
Vmark mark 0 pwl(0 0 {pulse_start} 0 {pulse_start + 1n} 1)
Vmark2 mark2 0 pwl(0 0 {second_start} 0 {second_start + 1n} 1)

.control
set num_threads=1

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* hand the timing to benches/pair.py
let pulse_start_us = pulse_start*1e6
let window_us = window*1e6
print pulse_start_us window_us

* The step is held at 20 ns throughout, as in benches/pulse.sp.
let step = 20n

* single pulse from the operating point
tran $&step $&stop_time
wrdata pair_single.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)

* ngspice gives no index of a vector's extreme, so each search below adds
* 10 V or 10 s to the samples that it must skip.

* find the baseline at the last sample at or before the start
let sense = v(SENSE)
let nl = v(xdut.v_nl)
let after = time gt pulse_start
let base_time = vecmax(time*(1 - after))
let baseline = vecmax(sense - 10*(time ne base_time))

* find t_dis, where V_NL is lowest after the start
let nl_low = vecmin(nl + 10*(1 - after))
let nl_low_time = vecmin(time + 10*((nl gt nl_low) + (1 - after)))
let deck_t_dis_us = (nl_low_time - pulse_start)*1e6

* find the peak and the recovery, as benches/pulse.py does
let peak = vecmax(sense - 10*(1 - after))
let peak_time = vecmin(time + 10*(sense lt peak))
let outside = (abs(sense - baseline) gt 0.5m)*(time ge peak_time)
let last_outside = vecmax(time*outside)
let recovered = vecmin(time + 10*(time le last_outside))
let deck_peak_us = (peak_time - pulse_start)*1e6
let deck_recovery_us = (recovered - peak_time)*1e6
print deck_t_dis_us deck_peak_us deck_recovery_us

* Derive the spacings of Fig. 15 of "Stability of the Baseline Holder in
* Readout Circuits for Radiation Detectors", rounded to 10 ns. The two in the
* recovery split the time from t_dis to the end of the recovery into thirds,
* since the recovery of its Section II.B, with M1 cut off, starts where V_NL
* stops falling.
let t_dis = nl_low_time - pulse_start
let recovery_end = recovered - pulse_start
let spacing_close = nint((peak_time - pulse_start)/2/10n)*10n
let spacing_successive = nint(t_dis/10n)*10n
let spacing_early = nint((t_dis + (recovery_end - t_dis)/3)/10n)*10n
let spacing_late = nint((t_dis + 2*(recovery_end - t_dis)/3)/10n)*10n
let deck_close_us = spacing_close*1e6
let deck_successive_us = spacing_successive*1e6
let deck_early_us = spacing_early*1e6
let deck_late_us = spacing_late*1e6
print deck_close_us deck_successive_us deck_early_us deck_late_us

* Keep the spacings as variables, since the vectors stay in this plot.
set close = $&spacing_close
set successive = $&spacing_successive
set early = $&spacing_early
set late = $&spacing_late

* Run the pairs only where the single pulse recovers inside its window, so
* that no spacing runs past the end. benches/pair.py then fails on the
* missing waves and gives the reason from the single pulse.
if recovered > stop_time
  echo pair.sp: SENSE never comes back within 0.5 mV after the single pulse, so no pair runs
else
  alterparam charge_second = $&charge_pair

  * close pair, from the operating point
  let second = pulse_start + $close
  let stop_pair = second + window
  alterparam second_start = $&second
  reset
  tran $&step $&stop_pair
  wrdata pair_close.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)

  * successive pair, from the operating point
  let second = pulse_start + $successive
  let stop_pair = second + window
  alterparam second_start = $&second
  reset
  tran $&step $&stop_pair
  wrdata pair_successive.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)

  * early pair, from the operating point
  let second = pulse_start + $early
  let stop_pair = second + window
  alterparam second_start = $&second
  reset
  tran $&step $&stop_pair
  wrdata pair_early.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)

  * late pair, from the operating point
  let second = pulse_start + $late
  let stop_pair = second + window
  alterparam second_start = $&second
  reset
  tran $&step $&stop_pair
  wrdata pair_late.txt v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)
end
.endc
.end
