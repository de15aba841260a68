[[row]]
chains = [["MA3", "MN3"]]

[[row]]
chains = [["MP0"], ["MN0"]]
