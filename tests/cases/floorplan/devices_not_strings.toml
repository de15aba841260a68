[[row]]
devices = ["MN0", 1]
