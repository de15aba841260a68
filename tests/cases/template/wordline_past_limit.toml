[slice_height]
value = 5.04
unit = "um"
reason = "A reason for the test case."

[wordlines]
value = "Metal3"
unit = "layer"
tracks = { RWL = 2.73, WWL0 = 1.05, WWL1 = 1.47, WWL2 = 1.89, WWL3 = 5.045 }
reason = "A reason for the test case."
