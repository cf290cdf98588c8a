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

* take the settled baseline from the operating point
op
let sense_op = v(SENSE)
set sense_op_value = $&sense_op

* start every node at zero
tran 1u 3m 0 2u uic
let band = 2e-3
let err = abs(v(SENSE) - $sense_op_value)
let err_end_mv = err[length(err) - 1]*1e3

* take the last time outside the band, which is tstop when never settled
let outside = err gt band
let settle_ms = vecmax(outside*time)*1e3
let idd_peak_ua = vecmax(-i(Vdd))*1e6 + 0.1
print settle_ms idd_peak_ua err_end_mv
.endc
.end
