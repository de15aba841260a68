row = [["MA3", "MN3"]]
