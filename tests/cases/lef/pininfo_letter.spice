* pininfo_letter: one entry has a letter that is no LEF direction
.subckt pininfo_letter A Y VDD VSS
*.PININFO A:I Y:X VDD:B VSS:B
.ends pininfo_letter
