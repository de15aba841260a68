[[row]]
chains = [["MN0", "MN1"]]

[[row]]
chains = [["MP0", "MP1"]]

[[column]]
gates = ["MN0", "MP0"]

[[column]]
gates = ["MN1", "MP1"]
