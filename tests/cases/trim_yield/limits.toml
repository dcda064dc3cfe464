[[spec]]
name = "offset_trimmed"
figure = "calibration.offset_mv"
max = 9

[[spec]]
name = "offset_trimmed_mismatch"
figure = "calibration.offset_mv"
max = 6
samples = 10

[[spec]]
name = "offset_untrimmed_mismatch"
figure = "calibration.untrimmed_mv"
samples = 10
statistic = "sigma"
