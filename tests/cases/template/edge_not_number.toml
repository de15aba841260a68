[slice_height]
value = 5.04
unit = "um"
reason = "A reason for the test case."

[nwell_edge]
value = { gus_bit1r1w = "3.40", gus_tap_row = 3.40, gus_tap_column = 3.40, gus_tap_corner = 3.40 }
unit = "um"
reason = "A reason for the test case."
