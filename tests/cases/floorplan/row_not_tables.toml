row = ["MN0", "MN1"]
