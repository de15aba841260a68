[bit_pitch]
unit = "um"
reason = "A reason for the test case."
