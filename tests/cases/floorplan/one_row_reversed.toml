[[row]]
chains = [["MA3", "MN3", "MN0", "MA0"], ["MA1", "MN1", "MN2", "MA2"]]

[[row]]
chains = [["MR2", "MR3", "MR1", "MR0"]]

[[row]]
chains = [["MP1", "MP2"], ["MP3", "MP0"]]

[[column]]
gates = ["MA3", "MA0"]
