[[row]]
devices = []
