# test case: a locked part with three corners and a row restricted to one of them
kind = "models"
kit = "sky130"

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
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "current"
figure = "wake.current_ma"
max = 1.2
unit = "mA"
corners = ["tt"]
reason = "stated at typical"

[[spec]]
name = "frame"
figure = "wake.frame_ok"
min = 1
unit = "count"

[[spec]]
name = "frame_m36"
figure = "wake.frame_ok"
min = 1
unit = "count"
stretch = true
at = {pin_dbm = -36}

[[spec]]
name = "burst"
figure = "wake.det_burst_mv"
min = 100
unit = "mV"
