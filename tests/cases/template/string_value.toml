[bit_pitch]
value = "5.28"
unit = "um"
reason = "A reason for the test case."
