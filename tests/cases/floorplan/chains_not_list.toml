[[row]]
chains = "MA3"
