kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.62
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot_low_rc"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.62
temp = 27

[[spec]]
name = "probe_corner"
figure = "probe.corner_code"
max = 100
unit = "code"

[[spec]]
name = "probe_mc"
figure = "probe.r_mc_ohm"
max = 2000
unit = "ohm"
samples = 5
statistic = "sigma"
