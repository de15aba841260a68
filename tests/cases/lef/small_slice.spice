* small_slice: test slice for the LEF writer, no devices
.subckt small_slice WWL RWL WBL VDD VSS
*.PININFO WWL:I RWL:I WBL:I VDD:B VSS:B
.ends small_slice
