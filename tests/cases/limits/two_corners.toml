# Written for tests/extract.test: two corners in the form of the locked limits.
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_85"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"
