[bitlines]
value = "Metal2"
unit = "layer"
tracks = { WBL = 0.72, WBL_B = 4.56, RBL = 1.68 }
reason = "A reason for the test case."
