# a small configuration for the datasheet's tests
name = "sheet"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70

[[spec]]
name = "rise"
figure = "wake.rise_us"
max = 1.0
unit = "us"
about = "Rise after the burst"

[[spec]]
name = "fall"
figure = "wake.fall_us"
max = 1.0
unit = "us"
about = "Fall after the burst"

[[spec]]
name = "gain"
figure = "rfgain.gain_db"
min = 10
unit = "dB"
about = "RF gain"

[[spec]]
name = "trip_fall"
figure = "trip.vf_mv"
min = 18
unit = "mV"
at = {hys = [0, 1]}
about = "Falling trip point"

[[spec]]
name = "trip_rise"
figure = "trip.vr_mv"
max = 50
unit = "mV"
at = {hys = [0, 1]}
about = "Rising trip point"

[[spec]]
name = "trip_window"
figure = "trip.window_mv"
min = 8
unit = "mV"
at = {hys = [0, 1]}
about = "Window"

[[spec]]
name = "rise_mismatch"
figure = "wake.rise_us"
max = 1.0
unit = "us"
samples = 3
about = "Rise, every mismatch sample"

[[spec]]
name = "vf_mismatch"
figure = "trip.vf_mv"
min = 18
unit = "mV"
samples = 30
statistic = "3sigma"
about = "Falling trip point, 3 sigma"

[[spec]]
name = "zero_a"
figure = "wake.zero_a_mv"
min = -0.5
max = 0.5
unit = "mV"
about = "Zero error |REF - DET|"

[[spec]]
name = "zero_b"
figure = "wake.zero_b_mv"
min = -0.5
max = 0.5
unit = "mV"
about = "Zero error |REF - DET|"

[[spec]]
name = "seq_failures"
figure = "seq.failures"
max = 0
unit = "count"
about = "Sequencer failures"

[[spec]]
name = "noise"
figure = "noise.total_mv"
max = 1.0
unit = "mV"
about = "Noise"

[[spec]]
name = "model"
figure = "model.delay_error_pct"
max = 25
unit = "%"
about = "Model agreement"
