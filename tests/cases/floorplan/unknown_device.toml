[[row]]
chains = [["MA3", "MN9"]]
