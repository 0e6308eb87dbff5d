include = "tests/cases/electrical/limits.toml"

[[spec]]
name = "compression"
figure = "compression.p1db_dbm"
min = -15
unit = "dBm"
stretch = true
about = "input P1dB"
