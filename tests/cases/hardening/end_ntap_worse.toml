# unequal end distances on the two bars, the larger on the well bar
base = "dice.toml"

[expect]
guard_ring_end_contact = ["FAIL", 0.260, "ntap bar"]

[bar.ptap]
box = [0, 0, 6500, 360]
line = 180
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3750, 4250, 4750, 5250, 5750, 6245]

[bar.ntap]
box = [0, 4680, 6500, 5040]
line = 4860
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3750, 4250, 4750, 5250, 5750, 6240]
