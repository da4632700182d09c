# Load 5 pF in parallel with 10 kOhm, returned to the 0.9 V common-mode level.

[[spec]]
name = "gain"
min = 80

[[spec]]
name = "gbw"
min = 10

[[spec]]
name = "pm"
min = 55

[[spec]]
name = "iq"
max = 120

[[spec]]
name = "psrr_vdd_100k"
min = 45

[[spec]]
name = "settle"
max = 500
