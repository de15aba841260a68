# a vertical substrate bar on the bottom bar whose first contact lies 0.680 um from the nearest one of the bar
base = "dice.toml"

[expect]
guard_ring_contact_pitch = ["FAIL", 0.680, "ptap bar (4.300, 0.360) to (4.660, 1.500)"]
guard_ring_end_contact = ["pass", 0.250]

[shape.psd_stem]
layer = "pSD"
box = [4120, 330, 4840, 1530]

[bar.stem]
box = [4300, 360, 4660, 1500]
line = 4480
contacts = [820, 1320]
