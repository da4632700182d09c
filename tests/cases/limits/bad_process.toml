# Written for tests/extract.test: a process the kit does not have.
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_85"
process = "nokit"
vdd = 1.8
temp = 85
res = "high"
cap = "high"
