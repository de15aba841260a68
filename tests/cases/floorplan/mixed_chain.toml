[[row]]
chains = [["MN0", "MP0"]]
