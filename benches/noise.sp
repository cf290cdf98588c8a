* BLH under transient noise at the baseline

.include $ROOT/benches/shaper.spice

* noise and record length, counted in shaper time constants
.param tau_sh = 167n
.param noise_step = 20n
.param settle_count = 600
.param window_count = 3000
.param target_rms = 10m
.param noise_amplitude = 0
.param held_current = 0
.csparam tau_sh = {tau_sh}
.csparam noise_step = {noise_step}
.csparam settle_count = {settle_count}
.csparam window_count = {window_count}
.csparam target_rms = {target_rms}

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

* noise generator
* Vread carries Vrand's held gaussian steps in the transient and the thermal
* noise of Rnoise in .noise, and both shaper inputs copy its current. Vrand
* has an AC value because ngspice-45 fails the operating point of a .noise
* whose input source has none.
Vrand nrand 0 dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_amplitude} 0)
Rnoise nrand nread 1k
Vread nread 0 0
Fnoise FB 0 Vread 1

* the shaper alone, with the BLH held at its operating current
Xheld FB_HELD SENSE_HELD shaper
Fheld FB_HELD 0 Vread 1
Iheld FB_HELD 0 {held_current}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
* Take abstol down from 1 pA, which is near I_LP.
optran 1 1 1 0 0 0
option abstol=1e-15

* hand the timing to benches/noise.py
let window_start = settle_count*tau_sh
let window_end = (settle_count + window_count)*tau_sh
let tau_sh_ns = tau_sh*1e9
let noise_step_ns = noise_step*1e9
let window_start_us = window_start*1e6
let window_end_us = window_end*1e6
print tau_sh_ns noise_step_ns window_start_us window_end_us

* solve the loop and keep the BLH's current at FB
op
let held_current_pa = -i(v.xsh.vhold)*1e12
let i_lp_pa = @n.xdut.xlp.xm1.nsg13_hv_pmos[ids]*1e12
print held_current_pa i_lp_pa

* Take Rnoise's temperature from the device, since in ngspice-45 an instance
* temp= is added to the circuit's temperature in the resistor's noise.
let bench_density = 4*1.380649e-23*(@rnoise[temp] + 273.15)/1k

* Integrate over the band that the record resolves, from one over the
* window to half the noise step's rate.
let band_low = 1/(window_end - window_start)
let band_high = 1/(2*noise_step)
let band_low_khz = band_low*1e-3
let band_high_mhz = band_high*1e-6
print band_low_khz band_high_mhz

* Carry each result to the next plot as a variable, since every noise run
* makes a plot of its own.
set band = ( $&band_low $&band_high )
set density = $&bench_density
set held = $&held_current_pa

* noise at SENSE with the loop closed, by source
noise v(SENSE) Vrand dec 50 $band 1
let shaper_squared = onoise_total_r.xsh.r1^2 + onoise_total_r.xsh.r2^2 + onoise_total_r.xsh.r3^2
set loop_total = $&onoise_total
set loop_bench = $&onoise_total_rnoise
set loop_shaper = $&shaper_squared

* noise at the held shaper's output, from the bench resistor
noise v(SENSE_HELD) Vrand dec 50 $band 1
set held_bench = $&onoise_total_rnoise

* Size the held gaussian steps. A sequence of variance sigma^2 held for
* noise_step has a one-sided density of 2 sigma^2 noise_step.
let scale = (target_rms/$loop_bench)^2
let noise_density = $density*scale
let noise_sigma = sqrt(noise_density/(2*noise_step))
let amplitude = noise_sigma*1k
let noise_density_pa = sqrt(noise_density)*1e12
let noise_sigma_na = noise_sigma*1e9
let sense_noise_mv = $loop_bench*sqrt(scale)*1e3
let held_noise_mv = $held_bench*sqrt(scale)*1e3
print noise_density_pa noise_sigma_na sense_noise_mv held_noise_mv

* other sources at SENSE, at their own density
let shaper_noise_mv = sqrt($loop_shaper)*1e3
let block_noise_mv = sqrt($loop_total^2 - $loop_bench^2 - $loop_shaper)*1e3
print shaper_noise_mv block_noise_mv

* Set the noise and the held current, then the options again, since reset
* drops what the option command set.
let held_current = $held*1e-12
alterparam noise_amplitude = $&amplitude
alterparam held_current = $&held_current
reset
optran 1 1 1 0 0 0
option abstol=1e-15

* run the noise from the operating point and keep the window
save v(SENSE) v(SENSE_HELD) @n.xdut.xlp.xm1.nsg13_hv_pmos[ids]
tran $&noise_step $&window_end $&window_start
let i_m1 = @n.xdut.xlp.xm1.nsg13_hv_pmos[ids]

* hand benches/noise.py the waves on a grid of one noise step
linearize v(SENSE) v(SENSE_HELD) i_m1
wrdata noise_wave.txt v(SENSE) v(SENSE_HELD) i_m1
.endc
.end
