# the X3 label lies between the rows, on no conductor
base = "dice.toml"
error = "label X3 at \\(5.000, 2.800\\) um lies on no diffusion"

[label.X3]
at = [5000, 2800]
