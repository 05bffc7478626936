# the two corners of the hand-made build that the sheet's tests read
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25.0
lib = ["build/lib/tt_025C_1v80.lib"]

[[corner]]
name = "tt_n55C_1v80"
process = "tt"
vdd = 1.8
temp = -55.0
lib = ["build/lib/tt_n55C_1v80.lib"]
