# Datasheet table test limits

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
vdd = 1.62
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "gain"
figure = "sparam.gain_db"
min = 10
unit = "dB"
about = "Gain, least over the band"

[[spec]]
name = "ripple"
figure = "sparam.ripple_db"
max = 3
unit = "dB"
about = "Gain ripple over the band"

[[spec]]
name = "gain_mismatch"
figure = "sparam.gain_db"
min = 10
unit = "dB"
samples = 3
corners = ["tt", "ss_hot"]
about = "Gain, least over the band, with mismatch"

[[spec]]
name = "match"
figure = "sparam.s11_db"
max = -10
unit = "dB"
stretch = true
about = "S11, greatest over the band"

[[spec]]
name = "mu"
figure = "stability.mu_min"
min = 1
about = "Stability factor mu_min, least"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -12
unit = "dBm"
about = "IIP3 from the model"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5
unit = "dB"
about = "Noise figure, greatest over the band"

[[spec]]
name = "error"
figure = "dac.error_pct"
max = 4
unit = "%"
corners = ["tt"]
about = "DAC ratio error"
