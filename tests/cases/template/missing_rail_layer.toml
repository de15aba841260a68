[rail]
value = 0.44
unit = "um"
reason = "A reason for the test case."
