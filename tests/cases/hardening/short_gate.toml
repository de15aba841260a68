# a gate that stops over its diffusion
base = "dice.toml"

[expect]
straight_gates = ["FAIL", 1, "of 1 gates"]

[shape.gate]
layer = "GatPoly"
box = [1440, 820, 1570, 1200]
