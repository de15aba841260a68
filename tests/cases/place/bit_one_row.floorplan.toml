# all twelve nMOS of the bit cell in one row, which no pitch of 5.28 um can hold
[[row]]
devices = ["MN0", "MN1", "MN2", "MN3", "MA0", "MA1", "MA2", "MA3", "MR0", "MR1", "MR2", "MR3"]
