# Limits with a row whose lower limit is not a number
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "f0_max"
figure = "tune.f0_max_ghz"
min = "fast"
