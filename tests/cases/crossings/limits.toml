kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "gain_low"
figure = "amp.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "offset_high"
figure = "amp.offset_mv"
max = 5
unit = "mV"

[[spec]]
name = "ratio_low"
figure = "amp.ratio"
min = 0.49

[[spec]]
name = "ratio_high"
figure = "amp.ratio"
max = 0.51

[[spec]]
name = "power_typical"
figure = "amp.power_mw"
max = 1
corners = ["tt"]
reason = "stated at the typical corner"

[[spec]]
name = "spread_samples"
figure = "amp.spread_pct"
max = 5
samples = 10

[[spec]]
name = "settle_goal"
figure = "amp.settle_ns"
max = 10
unit = "ns"
stretch = true
