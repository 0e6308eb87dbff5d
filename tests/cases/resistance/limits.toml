kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_100m_db"
min = 12
unit = "dB"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_100m_db"
min = 12
unit = "dB"
samples = 10

[[spec]]
name = "flatness"
figure = "ac.flat_dev_db"
max = 3
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -10
unit = "dB"

[[spec]]
name = "noise_figure"
figure = "noise.nf_400m_db"
max = 6.5
unit = "dB"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 32
unit = "mW"
