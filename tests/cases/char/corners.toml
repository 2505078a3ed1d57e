[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
