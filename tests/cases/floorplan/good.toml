[[row]]
devices = ["MA3", "MN3", "MN1", "MA1"]
order = ["MA3", "MN1"]
band = [0.60, 1.20]

[[row]]
devices = ["MP0", "MP1", "MP2", "MP3"]
