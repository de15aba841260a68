# a slice without storage nodes, as a tap is
base = "dice.toml"
nodes = ""
remove = ["label.X0", "label.X1", "label.X2", "label.X3"]

[expect]
node_spacing = ["n/a"]
guard_ring_contact_pitch = ["pass", 0.500]
