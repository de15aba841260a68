[[row]]
devices = ["MN0", "MN9"]
