[[row]]
chains = [["MA3", "MN3"], ["MN0", 0]]
