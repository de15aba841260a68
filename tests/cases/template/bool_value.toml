[node_spacing]
value = true
unit = "um"
reason = "A reason for the test case."
