[[row]]
devices = ["MN0"]  # ÿþ
