[[row]]
chains = [["MN0"]]

[[row]]
chains = [["MP0", "MP1"]]

[[column]]
gates = ["MP1", "MN0"]
