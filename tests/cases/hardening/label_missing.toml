# X3 is not labelled
base = "dice.toml"
remove = ["label.X3"]
error = 'no TEXT \(63/0\) label for X3'
