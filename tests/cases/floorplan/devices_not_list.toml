[[row]]
devices = "MN0"
