spacing = 0.2

[[row]]
chains = [["MA3", "MN3"]]
