* BLH loop gain, broken at FB

.include $ROOT/benches/shaper.spice

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh IN SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

* Tian probe between FB and the shaper input, both sources zero at DC
* Vprobe is the voltage injection and Iprobe pushes current into FB. The
* control block sets their AC magnitudes, one source for each run.
Vprobe FB IN dc 0 ac 0
Iprobe 0 FB dc 0 ac 0

* second loop for the check, broken by a large inductor
* Lbreak carries the DC current from FB2 to the shaper input, and Cshort
* grounds FB2 for AC, so Vret reads the BLH's short-circuit return current
* while Idrive drives the shaper input and Vfwd reads what enters the shaper.
Ibias2 VDD IBIAS2 100n
Xsh2 FWD SENSE2 shaper
Vfwd IN2 FWD 0
Xdut2 VDD 0 SENSE2 REF FB2 IBIAS2 blh
Vret FB2 RET 0
Lbreak RET IN2 1e12
Cshort RET 0 1
Idrive 0 IN2 dc 0 ac 1

.control
set num_threads=1

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
optran 1 1 1 0 0 0
op
let sense_op_v = v(SENSE)
let sense2_op_v = v(SENSE2)
print sense_op_v sense2_op_v

* voltage injection
alter @Vprobe[acmag] = 1
alter @Iprobe[acmag] = 0
ac dec 200 1m 100meg
let v_in = v(IN)

* current injection
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 200 1m 100meg
let i_in = i(Vprobe)

* Tian's loop gain, with 1 + T = 1/(i_in - v_in), positive at DC
* The shaper holds IN, so v_in is zero and T equals the current injection's
* ratio. The voltage run keeps the probe exact for a shaper input that is not ideal.
let t_tian = 1/(i_in - ac1.v_in) - 1

* check loop gain of the inductor break
let t_check = -i(Vret)/i(Vfwd)

* stage gains at the lowest frequency, far below every pole
let a_amp = -real(v(xdut.v_amp)[0]/v(SENSE)[0])
let nl_gain = real(v(xdut.v_nl)[0]/v(xdut.v_amp)[0])
let lp_gain = real(v(xdut.v_lp)[0]/v(xdut.v_nl)[0])
let g0_us = real((1 - i_in[0])/v(xdut.v_lp)[0])*1e6
let h0_mohm = -real(v(SENSE)[0]/i_in[0])*1e-6
print a_amp nl_gain lp_gain g0_us h0_mohm

* hand the loop gains to benches/loopgain.py
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt real(t_tian) imag(t_tian) real(t_check) imag(t_check)
.endc
.end
