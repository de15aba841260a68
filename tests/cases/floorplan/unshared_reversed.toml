[[row]]
chains = [["MA1", "MR0", "MA0"]]
