[[row]]
chains = [["MA3", "mn3"]]
