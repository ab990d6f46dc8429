# Corner of the characteriser tests

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3
temp = 25
