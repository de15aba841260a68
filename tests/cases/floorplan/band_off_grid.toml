[[row]]
devices = ["MN0"]
band = [0.6025, 1.20]
