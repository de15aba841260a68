[bit_pitch]
value = 5.28
reason = "A reason for the test case."
