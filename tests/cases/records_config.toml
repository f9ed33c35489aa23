# test case: the project's part, included by records_crossed.toml
include = "tests/cases/records_limits.toml"

[[spec]]
name = "fall"
figure = "trip.vf_mv"
min = 18
unit = "mV"
at = {hys = [0, 1]}

[[spec]]
name = "rise"
figure = "trip.vr_mv"
max = 50
unit = "mV"
at = {hys = [0, 1]}

[[spec]]
name = "level"
figure = "trip.det_v"
min = 0.6
max = 0.85
unit = "V"

[[spec]]
name = "zero_error"
figure = "trip.zero_error_mv"
min = -0.5
max = 0.5
unit = "mV"

[[spec]]
name = "fall_mismatch"
figure = "trip.vf_mv"
min = 18
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "rise_mismatch"
figure = "trip.vr_mv"
max = 50
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "window_mismatch"
figure = "trip.window_mv"
min = 8
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "fall_each"
figure = "trip.vf_mv"
samples = 300

[[spec]]
name = "rise_each"
figure = "trip.vr_mv"
samples = 300

[[spec]]
name = "window_each"
figure = "trip.window_mv"
samples = 300
