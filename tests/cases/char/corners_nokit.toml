[[corner]]
name = "nokit_025C_1v80"
process = "nokit"
vdd = 1.80
temp = 25
