[row]
devices = ["MN0"]
