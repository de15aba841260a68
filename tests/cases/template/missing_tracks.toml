[bitlines]
value = "Metal2"
unit = "layer"
reason = "A reason for the test case."
