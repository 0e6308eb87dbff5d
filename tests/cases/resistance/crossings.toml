include = "tests/cases/resistance/frontamp.toml"

[[corner]]
name = "ss_hot_rlow"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_rhigh"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
