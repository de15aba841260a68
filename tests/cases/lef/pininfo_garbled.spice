* pininfo_garbled: one entry has no direction letter
.subckt pininfo_garbled A Y VDD VSS
*.PININFO A:I Y VDD:B VSS:B
.ends pininfo_garbled
