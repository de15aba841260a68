[[row]]
devices = ["MN0", "MN1", "MN0"]
