# Corner of the energy tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27
