[bit_height]
value = 5.04
unit = "um"
reason = "A reason for the test case."
