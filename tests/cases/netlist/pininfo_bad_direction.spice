* PININFO direction that is not I, O, B or T
.subckt inv A Y VDD VSS
*.PININFO A:I Y:X VDD:B VSS:B
mp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends inv
