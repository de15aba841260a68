# X1 and X3 are now the closer pair, so the least must come from them
base = "dice.toml"

[expect]
node_spacing = ["pass", 2.000, "X1 n to X3 n"]

[shape.x2_n]
layer = "Activ"
box = [2750, 1000, 3150, 1300]

[shape.x3_n]
layer = "Activ"
box = [5900, 1000, 6300, 1300]
