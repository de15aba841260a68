# a well bar without a single contact
base = "dice.toml"

[expect]
guard_ring_contact_pitch = ["FAIL", "none", "ntap bar (0.000, 4.680) to (6.500, 5.040) has no contact"]
guard_ring_end_contact = ["FAIL", "none", "has no contact"]

[bar.ntap]
box = [0, 4680, 6500, 5040]
line = 4860
contacts = []
