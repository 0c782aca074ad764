[[corner]]
name = "nokit_corner"
process = "nokit"
vdd = 3.3
temp = 25
