[rail]
value = 0.44
unit = "um"
layer = "metal1"
reason = "A reason for the test case."
