# A limits file with the pair's corners and the rows of the schematic report
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.9
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.1
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 0.9
temp = -40

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 0.9
temp = -40

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.1
temp = 85

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 0.9
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.1
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "f0_a"
min = 4
max = 16
unit = "MHz"

[[spec]]
name = "f0_b"
min = 4
max = 16
unit = "MHz"

[[spec]]
name = "nonlinearity_a"
max = 1
unit = "% of span"

[[spec]]
name = "nonlinearity_b"
max = 1
unit = "% of span"

[[spec]]
name = "current_a"
max = 40
unit = "uA"

[[spec]]
name = "current_b"
max = 40
unit = "uA"

[[spec]]
name = "gain_ratio_a"
min = 0.8
max = 1.25

[[spec]]
name = "gain_ratio_b"
min = 0.8
max = 1.25

[[spec]]
name = "unbounded"
unit = "uA"
