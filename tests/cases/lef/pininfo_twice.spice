* pininfo_twice: two direction lines
.subckt pininfo_twice A Y VDD VSS
*.PININFO A:I Y:O
*.PININFO VDD:B VSS:B
.ends pininfo_twice
