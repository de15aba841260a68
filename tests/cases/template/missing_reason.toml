[bit_pitch]
value = 5.28
unit = "um"
