bit_pitch = 5.28
