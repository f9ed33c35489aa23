# test case: two crossed corners added to an included configuration
include = "tests/cases/records_config.toml"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "tt_rc_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
