[[row]]
chains = [["MA3", "MN3", "MN0", "MA0"]]

# the old format
[[row]]
devices = ["MR2", "MR3", "MR1", "MR0"]
