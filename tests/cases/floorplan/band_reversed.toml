[[row]]
devices = ["MN0"]
band = [1.20, 0.60]
