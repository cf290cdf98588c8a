* BLH power-on with empty capacitors

.include $ROOT/benches/shaper.spice

.param ramp = 10u

* supplies ramp together from zero
Vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vref REF 0 dc 1.0 pwl(0 0 {ramp} 1.0)
Ibias VDD IBIAS dc 100n pwl(0 0 {ramp} 100n)
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

.control
set num_threads=1

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
optran 1 1 1 0 0 0

* take the settled baseline from the operating point
op
let sense_op_v = v(SENSE)
print sense_op_v

* start every node at zero and hand the waveform to benches/settle.py
tran 1u 3m 0 2u uic
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(SENSE) idd v(VDD)
.endc
.end
