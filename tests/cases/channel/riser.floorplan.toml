[[row]]
chains = [["MN0", "MN1", "MN2"]]

[[row]]
chains = [["MP0", "MP1", "MP2"]]

[[column]]
gates = ["MN0", "MP0"]

[[column]]
gates = ["MN1", "MP1"]

[[column]]
gates = ["MN2", "MP2"]
