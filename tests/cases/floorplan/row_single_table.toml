[row]
chains = [["MA3", "MN3"]]
