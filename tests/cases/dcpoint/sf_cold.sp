* BLH operating point and power-up at sf, 3.0 V, -40 C

.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf{suffix}
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf{suffix}
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ{suffix}
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ{suffix}
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ{suffix}
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include {pdk}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed={seed} {options}
.temp -40
.include {shaper}
.include {cells}

* supplies and loop, ramped from zero for the transient
Vdd VDD 0 dc 3.0 pwl(0 0 10u 3.0)
Vref REF 0 dc 1.0 pwl(0 0 10u 1.0)
Ibias VDD IBIAS dc 100n pwl(0 0 10u 100n)
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

.control
set num_threads=1
optran 1 1 1 0 0 0

* solve the operating point
op
let sense_op_v = v(SENSE)
let boost_lp_op_v = v(xdut.xstart.boost_lp)
print sense_op_v boost_lp_op_v

* power up with empty capacitors and keep the end
tran 1u 3m 0 2u uic
let last = length(v(SENSE)) - 1
let sense_end_v = v(SENSE)[last]
let boost_lp_end_v = v(xdut.xstart.boost_lp)[last]
print sense_end_v boost_lp_end_v
.endc
.end
