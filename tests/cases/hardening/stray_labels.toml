# storage labels on a slice that declares none
base = "dice.toml"
nodes = ""
error = "TEXT \\(63/0\\) labels X0, X1, X2, X3 but no storage node is named"
