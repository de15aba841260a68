[[row]]
chains = [["MA0", "MR0", "MA1"]]
