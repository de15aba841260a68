[tap_policy]
value = "rings"
unit = "text"
reason = "A reason for the test case."
