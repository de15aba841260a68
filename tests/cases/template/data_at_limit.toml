[bit_pitch]
value = 5.28
unit = "um"
reason = "A reason for the test case."

[data_tracks]
value = "Metal2"
unit = "layer"
tracks = { WD = 0.0, WD_B = 8.40, RD = 13.68, RD_B = 21.12 }
reason = "A reason for the test case."
