[[row]]
chains = [["MA3", "MN3", "MN0", "MA0"]]

[[row]]
chains = [["MR2", "MR3"], ["MN0"]]
