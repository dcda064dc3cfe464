# Rows for the crossed-table tests, in the form of signoff/receiver.limits.toml
[[spec]]
name = "transimpedance"
figure = "ac.tz_dbohm"
min = 66

[[spec]]
name = "input_resistance"
figure = "ac.rin_ohm"
max = 60
stretch = true

[[spec]]
name = "noise"
figure = "noise.irn_na"
max = 200

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 1.5
samples = 30
statistic = "sigma"

[[spec]]
name = "offset_trimmed"
figure = "calibration.offset_mv"
max = 6

[[spec]]
name = "power"
figure = "power.total_mw"
max = 4.5
corners = ["tt"]
