include = "tests/cases/resistance/limits.toml"

# CELLS
[[cell]]
name = "vg_stage1"
schematic = "cells/vg_stage1.spice"
layout = "build/gds/vg_stage1.gds"

[[cell]]
name = "vg_bias"
schematic = "cells/vg_bias.spice"

[[cell]]
name = "vg_stage2"
schematic = ["cells/vg_stage2.spice", "cells/vg_ail.spice"]
layout = "build/gds/vg_stage2.gds"
parasitics = "c"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

# PROJECT ROWS
[[spec]]
name = "output_cm"
figure = "dc.ocm_err_mv"
max = 25
unit = "mV"

[[spec]]
name = "iip3_transistor"
figure = "hd3.iip3_est_dbm"
min = -5
unit = "dBm"

[[spec]]
name = "gain_ceiling"
figure = "ac.gain_100m_db"
max = 18.5
unit = "dB"
