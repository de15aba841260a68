[[row]]
devices = ["MN0"]

[[row]]
order = ["MN1", "MN2"]
