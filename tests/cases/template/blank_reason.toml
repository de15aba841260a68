[node_spacing]
value = 2.0
unit = "um"
reason = "  \t  "
