# the X2 label sits on X1's contact
base = "dice.toml"
error = "X1 and X2 are one net"

[label.X2]
at = [3600, 1150]
