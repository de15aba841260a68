# MA1 has its bulk on VSS, which is a diffusion net of MN0 only
[[row]]
chains = [["MA1", "MN0"]]
