* pininfo_repeated: one port listed twice
.subckt pininfo_repeated A Y VDD VSS
*.PININFO A:I Y:O A:I VDD:B VSS:B
.ends pininfo_repeated
