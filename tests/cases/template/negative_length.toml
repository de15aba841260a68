[guard_ring_width]
value = -0.36
unit = "um"
reason = "A reason for the test case."
