[[row]]
devices = ["MN0"]
band = [0.60, 0.90, 1.20]
