[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 59
max = 61
unit = "dB"

[[spec]]
name = "offset"
figure = "calibrate.offset_uv"
unit = "uV"
samples = 20
statistic = "sigma"
stretch = true

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
