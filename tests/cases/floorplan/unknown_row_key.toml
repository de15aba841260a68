[[row]]
devices = ["MN0", "MN1"]
waive = ["Act.b"]
