[[row]]
chains = [["MN9"]]
