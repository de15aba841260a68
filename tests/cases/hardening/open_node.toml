# X2's pMOS drain is not joined to its nMOS drain
base = "dice.toml"
error = "storage node X2 traces to n diffusion only"

[node.X2]
n = [2800, 1150]
p = [6300, 3550]
track = 1900
joined = false
