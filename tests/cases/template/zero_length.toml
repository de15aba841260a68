[node_spacing]
value = 0.0
unit = "um"
reason = "A reason for the test case."
