# the pull-up chains are swapped, so X2 and X3 come first above and last below
[[row]]
chains = [["MA3", "MN3", "MN0", "MA0"], ["MA1", "MN1", "MN2", "MA2"]]

[[row]]
chains = [["MR2", "MR3", "MR1", "MR0"]]

[[row]]
chains = [["MP3", "MP0"], ["MP1", "MP2"]]

[[column]]
gates = ["MN3", "MR3", "MP1"]

[[column]]
gates = ["MN0", "MR1", "MP2"]

[[column]]
gates = ["MN1", "MP3"]

[[column]]
gates = ["MN2", "MP0"]
