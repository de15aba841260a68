# every pair shares VSS, but MN1 cannot face both neighbours with it
[[row]]
chains = [["MN0", "MN1", "MN2"]]
