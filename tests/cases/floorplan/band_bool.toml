[[row]]
devices = ["MN0"]
band = [true, 1.20]
