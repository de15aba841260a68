[[row]]
devices = ["MN0", "MN1"
