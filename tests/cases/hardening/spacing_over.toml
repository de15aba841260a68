# X2's nMOS drain one grid step further from X0's than the node spacing
base = "dice.toml"

[expect]
node_spacing = ["pass", 2.005, "X0 n to X2 n"]

[shape.x2_n]
layer = "Activ"
box = [2705, 1000, 3105, 1300]
