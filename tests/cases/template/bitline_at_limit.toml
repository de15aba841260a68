[bit_pitch]
value = 5.28
unit = "um"
reason = "A reason for the test case."

[bitlines]
value = "Metal2"
unit = "layer"
tracks = { WBL = 0.0, WBL_B = 5.28, RBL = 1.68, RBL_B = 3.60 }
reason = "A reason for the test case."
