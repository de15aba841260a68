# one inner contact of the substrate bar moved a grid step, leaving 0.505 um beside it
base = "dice.toml"

[expect]
guard_ring_contact_pitch = ["FAIL", 0.505, "ptap bar"]

[bar.ptap]
box = [0, 0, 6500, 360]
line = 180
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3755, 4250, 4750, 5250, 5750, 6250]
