# CROSSED CORNERS
# The crossings the specification's ranges allow beyond the locked corners: fast
# transistors hot at low supply, and transistors against passives. Each block's
# shortest bench runs here once by hand with signoff sim, outside CI.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "Loira is an RF transmitter macro whose rows are judged by its own SPICE benches, not by Liberty timing tables"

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

[library]
cells = ["loira_lo", "loira_txcore", "loira_bias", "loira_leveldac", "loira_pa", "loira_det", "loira_sampler", "loira_cmp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "loira_txcore"
layout = "build/gds/{cell}.gds"
schematic = ["cells/loira_txcore.spice", "cells/loira_rfdac.spice", "cells/loira_cml.spice", "cells/loira_trimdac.spice"]
parasitics = "c"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "core_levels"
deck = "benches/core_levels.sp"
post = "python3 benches/core_levels.py"

[[bench]]
name = "pa_gain"
deck = "benches/pa_gain.sp"

[[bench]]
name = "pa_sp"
deck = "benches/pa_sp.sp"

[[bench]]
name = "det_block"
deck = "benches/det_block.sp"

[[bench]]
name = "bias_block"
deck = "benches/bias_block.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 benches/startup.py"

[[bench]]
name = "sampler_offset"
deck = "benches/sampler_offset.sp"

[[bench]]
name = "cmp_decide"
deck = "benches/cmp_decide.sp"

[[bench]]
name = "tx_levels"
command = "python3 benches/tx_levels.py"
cell = ["loira_lo", "loira_txcore", "loira_bias", "loira_leveldac", "loira_pa", "loira_det", "loira_sampler", "loira_cmp"]
