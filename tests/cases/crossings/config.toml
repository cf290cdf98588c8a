# Crossing study test configuration

include = ["tests/cases/crossings/limits.toml"]

# fs at 3.6 V and 85 C with typical passives, under another name
[[corner]]
name = "fs_hot"
process = "fs"
vdd = 3.6
temp = 85

# ff at 3.0 V and 85 C with bcs resistors but wcs MIM, which no crossing is
[[corner]]
name = "ff_mixed"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "wcs"

[[spec]]
name = "limit_ratio"
figure = "op.limit_ratio"
min = 1.5
samples = 3

[[spec]]
name = "limit_spread"
figure = "op.limit_ratio_ln"
max = 0.173
samples = 3
statistic = "sigma"

[[spec]]
name = "dc_point_sense"
figure = "dcpoint.sense_drift_mv"
max = 0.1
