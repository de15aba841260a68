[[row]]
devices = ["MN0", "MN1"]

[[row]]
devices = ["MN2", "MN1"]
