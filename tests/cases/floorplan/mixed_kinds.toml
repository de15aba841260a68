[[row]]
devices = ["MN0", "MN1", "MP0"]
