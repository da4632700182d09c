# Written for tests/extract.test: a key given twice in a corner.
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
temp = 28

[[corner]]
name = "ss_85"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"
