[[corner]]
name = "tt"
process = "nokit"
vdd = 1.20
temp = 25
