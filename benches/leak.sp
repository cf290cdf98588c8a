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
* These tolerances need more than the default Newton iterations at some
* corners, so raise both limits. ngspice takes itl2 for each gmin step of
* an operating point as well as for DC sweeps.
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

* solve again with 5 nA, reading SENSE from this second plot by name
alter Ileak dc = 5n
op
let gain_mv_per_na = (op2.v(SENSE) - op1.sense_0)*1e3/5
let gain_uv_per_na = gain_mv_per_na*1e3

* Print the gain only when leakage raises SENSE. A gain of the wrong sign
* would meet both rows' upper limits, so it leaves the figures missing.
if gain_uv_per_na > 0
  print gain_mv_per_na gain_uv_per_na
else
  echo "leak: SENSE does not rise with leakage, so no gain is printed"
end
.endc
.end
