[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.6
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.95
temp = 85

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.6
temp = -20

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.95
temp = 85
