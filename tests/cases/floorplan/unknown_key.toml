spacing = 0.2

[[row]]
devices = ["MN0"]
