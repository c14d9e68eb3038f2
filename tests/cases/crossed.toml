# CROSSED CORNERS
# The crossings the specification's ranges allow beyond the locked corners: fast
# transistors hot at low supply, and transistors against passives. Each block's
# shortest bench runs here once by hand with signoff sim, outside CI; the cells,
# benches and locked corners come from the project's configuration.
include = "signoff/loira.toml"

[[corner]]
name = "fast_hot_low"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.14
temp = 105
params = {vcc15 = 1.425, vcc25 = 2.375}

[[corner]]
name = "slow_hot_bcs"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 1.14
temp = 105
params = {vcc15 = 1.425, vcc25 = 2.375}

[[corner]]
name = "fast_cold_wcs"
process = "ff"
res = "wcs"
cap = "wcs"
hbt = "bcs"
vdd = 1.26
temp = -40
params = {vcc15 = 1.575, vcc25 = 2.625}
