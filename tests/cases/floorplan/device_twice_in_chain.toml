[[row]]
chains = [["MN3", "MA3", "MN3"]]
