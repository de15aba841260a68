* PININFO names a pin the cell does not have
.subckt inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B B:I
mp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends inv
