[[row]]
chains = [["M03", "M02", "M01", "M00"]]

[[row]]
chains = [["M13", "M12", "M11", "M10"]]

[[row]]
chains = [["M23", "M22", "M21", "M20"]]

[[column]]
gates = ["M00", "M10"]

[[column]]
gates = ["M01", "M11"]

[[column]]
gates = ["M03", "M13"]

[[column]]
gates = ["M02", "M22"]
