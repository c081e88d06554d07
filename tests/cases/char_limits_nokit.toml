# Limits with a corner of an unknown process

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "nokit"
vdd = 1.71
temp = 85

[[spec]]
name = "f0_max"
min = 3.1
