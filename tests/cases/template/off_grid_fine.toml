[bit_pitch]
value = 5.2801
unit = "um"
reason = "A reason for the test case."
