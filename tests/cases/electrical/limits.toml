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
about = "differential gain at 100 MHz"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.5
unit = "dB"
about = "highest gain above its 100 MHz value"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -10
unit = "dB"
about = "worst differential S11"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 32
unit = "mW"
corners = ["tt"]
reason = "specified at typical"
about = "supply power"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -5
unit = "dBm"
stretch = true
about = "input IIP3 from the model"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_100m_db"
min = 12
unit = "dB"
samples = 3
about = "differential gain over mismatch samples"

[[spec]]
name = "s11_mismatch"
figure = "ac.s11_max_db"
max = -10
unit = "dB"
samples = 3
about = "worst S11 over mismatch samples"

[[spec]]
name = "testmode"
figure = "testmode.gain_err_db"
max = 1
unit = "dB"
about = "test-mode gain error"
