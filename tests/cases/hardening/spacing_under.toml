# X2's nMOS drain one grid step inside the node spacing from X0's
base = "dice.toml"

[expect]
node_spacing = ["FAIL", 1.995, "X0 n to X2 n"]

[shape.x2_n]
layer = "Activ"
box = [2695, 1000, 3095, 1300]
