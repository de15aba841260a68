[[row]]
chains = [["M00", "M01", "M02", "M03"]]

[[row]]
chains = [["M10", "M11", "M12", "M13"]]

[[row]]
chains = [["M20", "M21", "M22", "M23"]]

[[column]]
gates = ["M00", "M10"]

[[column]]
gates = ["M01", "M11"]

[[column]]
gates = ["M03", "M13"]

[[column]]
gates = ["M02", "M22"]
