# X0's pMOS drain lowered one grid step inside the node spacing above X1's nMOS drain
base = "dice.toml"

[expect]
node_spacing = ["FAIL", 1.995, "X0 p to X1 n"]

[shape.x0_p]
layer = "Activ"
box = [3500, 3295, 3900, 3595]
