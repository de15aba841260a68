[nwell_edge]
value = 3.40
unit = "um"
reason = "A reason for the test case."
