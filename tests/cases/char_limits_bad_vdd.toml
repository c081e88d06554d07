# Limits with a supply that is not a number

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71V
temp = 85

[[spec]]
name = "f0_max"
min = 3.1
