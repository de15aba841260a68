[slice_height]
value = 5.04
unit = "um"
reason = "A reason for the test case."

[select_tracks]
value = "Metal3"
unit = "layer"
tracks = { S0 = 0.0, S1 = 1.47, S2 = 2.31, S3 = 5.04 }
reason = "A reason for the test case."
