[[row]
chains = [["MN0"
