[[row]]
chains = []
