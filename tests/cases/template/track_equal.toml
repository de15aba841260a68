[wordlines]
value = "Metal3"
unit = "layer"
tracks = { RWL = 2.73, WWL0 = 1.05, WWL1 = 1.47, WWL2 = 1.89, WWL3 = 1.05 }
reason = "A reason for the test case."
