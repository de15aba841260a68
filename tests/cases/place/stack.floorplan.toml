# both devices in one row, so the middle net can be shared without a contact
[[row]]
devices = ["MN0", "MN1"]
