# A small DICE-like layout for the hardening checker, lengths in nm.
# Each storage node has an nMOS diffusion in the lower row and a pMOS diffusion in the
# upper row, joined by Metal2 risers and a Metal1 track of its own. The upper row is
# 2.1 um above the lower one, with each pMOS drain over its sensitive partner's nMOS drain.

nodes = "X0,X1,X2,X3"

[expect]
node_spacing = ["pass", 2.000, "X0 n to X2 n"]
guard_ring_width = ["pass", 0.360]
guard_ring_contact_pitch = ["pass", 0.500]
guard_ring_end_contact = ["pass", 0.250]
straight_gates = ["pass", 0]

# frame, wells and implants
[shape.frame]
layer = "prBoundary.boundary"
box = [0, 0, 6500, 5040]

[shape.nwell]
layer = "NWell"
box = [-240, 3000, 6740, 5280]

[shape.psd_ptap]
layer = "pSD"
box = [-180, -30, 6680, 390]

[shape.psd_pmos]
layer = "pSD"
box = [-180, 3200, 6680, 4300]

# guard bars, contacts given along the bar on the line across it
[bar.ptap]
box = [0, 0, 6500, 360]
line = 180
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3750, 4250, 4750, 5250, 5750, 6250]

[bar.ntap]
box = [0, 4680, 6500, 5040]
line = 4860
contacts = [250, 750, 1250, 1750, 2250, 2750, 3250, 3750, 4250, 4750, 5250, 5750, 6250]

# storage diffusions
[shape.x0_n]
layer = "Activ"
box = [300, 1000, 700, 1300]

[shape.x2_n]
layer = "Activ"
box = [2700, 1000, 3100, 1300]

[shape.x1_n]
layer = "Activ"
box = [3500, 1000, 3900, 1300]

[shape.x3_n]
layer = "Activ"
box = [6000, 1000, 6400, 1300]

[shape.x3_p]
layer = "Activ"
box = [300, 3400, 650, 3700]

[shape.x1_p]
layer = "Activ"
box = [2700, 3400, 3100, 3700]

[shape.x0_p]
layer = "Activ"
box = [3500, 3400, 3900, 3700]

[shape.x2_p]
layer = "Activ"
box = [6000, 3400, 6400, 3700]

# one transistor with a straight gate
[shape.device]
layer = "Activ"
box = [1100, 1000, 1900, 1300]

[shape.gate]
layer = "GatPoly"
box = [1440, 820, 1570, 1480]

# nets: a contact, Via1 and Metal2 riser at each diffusion, and a Metal1 track between the rows
[node.X0]
n = [400, 1150]
p = [3800, 3550]
track = 1600

[node.X1]
n = [3600, 1150]
p = [3000, 3550]
track = 2200

[node.X2]
n = [2800, 1150]
p = [6300, 3550]
track = 1900

[node.X3]
n = [6100, 1150]
p = [550, 3550]
track = 2500

[label.X0]
at = [400, 1150]

[label.X1]
at = [3600, 1150]

[label.X2]
at = [2800, 1150]

[label.X3]
at = [6100, 1150]
