[bit_pitch]
value = 5.28
unit = "um"
tracks = { WBL = 0.72 }
reason = "A reason for the test case."
