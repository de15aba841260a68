[bit_pitch]
value = 5280
unit = "nm"
reason = "A reason for the test case."
