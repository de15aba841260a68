# unequal steps on the two bars, the larger on the well bar
base = "dice.toml"

[expect]
guard_ring_contact_pitch = ["FAIL", 0.510, "ntap bar"]

[bar.ptap]
box = [0, 0, 6500, 360]
line = 180
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3755, 4250, 4750, 5250, 5750, 6250]

[bar.ntap]
box = [0, 4680, 6500, 5040]
line = 4860
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3760, 4250, 4750, 5250, 5750, 6250]
