[slice_height]
value = 5.04
unit = "um"
reason = "A reason for the test case."

[wordlines]
value = "Metal3"
unit = "layer"
tracks = { RWL = 5.04, WWL0 = 0.0, WWL1 = 1.47, WWL2 = 1.89, WWL3 = 3.57 }
reason = "A reason for the test case."
