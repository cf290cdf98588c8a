* BLH leakage gain in the shaper loop

.include $ROOT/benches/shaper.spice

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

* detector leakage drawn out of the shaper input
Ileak FB 0 dc 0

.control
set num_threads=1

* Solve to 100 nV and 100 fA, since 5 nA moves SENSE by only about 40 uV.
* Tenfold tighter tolerances need more than the default 100 Newton
* iterations at some corners, so the limits are raised for both.
option reltol=1e-7 vntol=1e-7 abstol=1e-13 itl1=2000 itl2=2000

* Turn off the transient fallback, so that an operating point that Newton,
* gmin and source stepping all miss is an error. The fallback ends after
* 10 us with C2 unsettled and reads as an open loop.
optran 1 1 1 0 0 0

* solve without leakage
op
let sense_0 = v(SENSE)
let idd_ua = -i(Vdd)*1e6
let offset_mv = (v(SENSE) - v(REF))*1e3
print idd_ua offset_mv

* solve again with 5 nA
alter Ileak dc = 5n
op
let gain_mv_per_na = (v(SENSE) - op1.sense_0)*1e3/5
let gain_uv_per_na = gain_mv_per_na*1e3
print gain_mv_per_na gain_uv_per_na
.endc
.end
