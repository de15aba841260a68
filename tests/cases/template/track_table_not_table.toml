[select_tracks]
value = "Metal3"
unit = "layer"
tracks = [0.63, 1.47, 2.31, 3.15]
reason = "A reason for the test case."
