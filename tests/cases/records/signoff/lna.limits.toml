# Test configuration: corners and rows.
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
res = "high"
cap = "high"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -10
unit = "dB"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 16
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4
unit = "dB"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 0.65
unit = "mA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 16
unit = "dB"
samples = 20

[[spec]]
name = "gain_spread"
figure = "ac.gain_db"
samples = 20
statistic = "sigma"
unit = "dB"
stretch = true

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 2.5
unit = "dB"
corners = ["tt"]
stretch = true

[[spec]]
name = "s11_mismatch"
figure = "ac.s11_max_db"
max = -10
unit = "dB"
samples = 20
