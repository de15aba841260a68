[[row]
devices = ["MN0"
