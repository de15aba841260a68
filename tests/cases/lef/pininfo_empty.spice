* pininfo_empty: a direction line with no entry
.subckt pininfo_empty A Y VDD VSS
*.PININFO
.ends pininfo_empty
