* Sub-threshold slope probe

* Slope.py fills in each double-braced placeholder before the run.
.lib {{models}}/cornerMOShv.lib mos_{{process}}
.temp {{temperature}}

* Tighten the current tolerance far below the 17 pA bias, where the default
* abstol of 1 pA lets the sweep and the operating point differ by percents.
.option abstol=1e-15

* device with source and bulk tied
Vs s 0 {{source}}
Vd d s {{drain}}
Vg g s 0
X1 d g s s {{device}} w={{width}} l={{length}} ng=1

.control
set num_threads=1
set numdgt=12
set nobreak
set width=200

* sweep the gate
dc Vg {{start}} {{stop}} {{step}}
let vgs = {{polarity}} * (v(g) - v(s))
let id = -{{polarity}} * i(Vd)
let vg_sweep = v(g) - v(s)
print vgs id

* bias the gate at the probe current
* Interpolate in ln(Id), which is nearly straight, rather than in Id.
let log_id = ln(id)
meas dc vg_bias find vg_sweep when log_id={{log_current}}
alter Vg dc = $&vg_bias
op
let vgs_op = {{polarity}} * (v(g) - v(s))
let id_op = -{{polarity}} * i(Vd)
let gm_op = @n.x1.n{{device}}[gm]
print vgs_op id_op gm_op
.endc
.end
