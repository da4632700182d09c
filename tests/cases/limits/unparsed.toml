# Written for tests/extract.test: a line that is not TOML.
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp 27

[[corner]]
name = "ss_85"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"
