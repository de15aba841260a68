[[row]]
devices = ["MN0", "MN1"]
order = ["MN0"]
