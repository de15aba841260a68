[[row]]
devices = ["MN0"]
band = [0, 0.0]
