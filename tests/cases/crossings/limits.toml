# Crossing study test limits

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"

[[spec]]
name = "leak_gain_loop"
figure = "leak.gain_uv_per_na"
max = 20

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60

[[spec]]
name = "vfp_single"
figure = "pulse.vfp_mv"
max = 5

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 2

[[spec]]
name = "offset_3sigma"
figure = "op.offset_mv"
min = -20
max = 20
samples = 3
statistic = "3sigma"
