# both bars narrower than the guard width, the well bar more so
base = "dice.toml"

[expect]
guard_ring_width = ["FAIL", 0.350, "ntap bar"]

[bar.ptap]
box = [0, 0, 6500, 355]
line = 180
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3750, 4250, 4750, 5250, 5750, 6250]

[bar.ntap]
box = [0, 4690, 6500, 5040]
line = 4865
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3750, 4250, 4750, 5250, 5750, 6250]
