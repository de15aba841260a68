# a gate with a jog over its diffusion
base = "dice.toml"

[expect]
straight_gates = ["FAIL", 1, "of 1 gates"]

[shape.gate]
layer = "GatPoly"
box = [1440, 820, 1570, 1150]

[shape.gate_jog]
layer = "GatPoly"
box = [1500, 1150, 1630, 1480]
