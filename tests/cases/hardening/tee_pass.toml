# a vertical substrate bar whose contacts keep to both limits, 0.479 um across the join
base = "dice.toml"

[expect]
guard_ring_contact_pitch = ["pass", 0.500]
guard_ring_end_contact = ["pass", 0.250]

[shape.psd_stem]
layer = "pSD"
box = [4120, 330, 4840, 1730]

[bar.stem]
box = [4300, 360, 4660, 1700]
line = 4480
contacts = [600, 1100, 1500]
