[[row]]
devices = ["mn0"]
