[bit_pitch]
value = 5.28
unit = "um"
reason = "A reason for the test case."

[bitlines]
value = "Metal2"
unit = "layer"
tracks = { WBL = -0.005, WBL_B = 4.56, RBL = 1.68, RBL_B = 3.60 }
reason = "A reason for the test case."
