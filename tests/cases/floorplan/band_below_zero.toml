[[row]]
devices = ["MN0"]
band = [-0.005, 0.0]
