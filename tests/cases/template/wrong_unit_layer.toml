[straps]
value = "Metal4"
unit = "um"
reason = "A reason for the test case."
