[straps]
value = "Metal6"
unit = "layer"
reason = "A reason for the test case."
