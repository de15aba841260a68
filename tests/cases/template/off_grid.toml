[bit_pitch]
value = 5.2825
unit = "um"
reason = "A reason for the test case."
