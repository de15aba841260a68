[bit_pitch]
value = 5.28
unit = "um"
reason = "A reason for the test case."

[data_tracks]
value = "Metal2"
unit = "layer"
tracks = { WD = 3.12, WD_B = 8.40, RD = 13.68, RD_B = 21.125 }
reason = "A reason for the test case."
